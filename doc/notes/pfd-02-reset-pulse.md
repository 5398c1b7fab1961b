# pfd: outputs did not reach full level at zero phase error

Run: scratch deck `wave` (pfd + cp on transistors, OUT held at tap 4 by a source, REF and DIV
falling together through 200 ohm with 20 ps edges), tt.

Symptom: with the reset loop closed straight from NAND(UP, DN) into the EN NAND, UP and DN at zero
offset were 35 ps wide at half swing and peaked at 0.68 V of 0.70 V: a pulse that only just reaches
the rail at tt is a dead zone waiting at ss.

Cause: the loop was five stages (NAND, NAND, X, QB, output inverter), about the outputs' own rise
time with the 16-fin pump switches as load.

Fix: two 1-fin inverters between N and the EN NAND (N -> NA -> ND). The loop is now seven stages
with the pass pair; the late output is 54.5 ps wide at half swing at tt (72.9 ps ss, 42.0 ps ff) and
reaches the rail (peaks 0.708 / 0.671 / 0.744 V). Charge per cycle is linear in offset through zero
(deck `ptc`, tt: 0.048 fC/ps between -2 and +2 ps as between -100 and +100 ps). NA = AND(UP, DN)
also clocks the LOCKWIN sampler, so the delay costs no extra inverter there.
