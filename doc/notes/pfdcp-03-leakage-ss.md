# pfdcp: at ss the static phase error is the idle pump's leakage, about 11 ps

Run: `benches/pfdcp.py` at ss (7nm_SS, 0.665 V, 125 C, kr = kc = 1.2), pfd, cp (T = 0, the trim
law's code: see below), lpf, bias and vco_v2i on transistors.

Case: the zero-charge offset is -6.0 ps at tap 7 to -10.8 ps at tap 0 (DIV must lead REF; -11.1
ps with doubled wires), against -1.1..+0.6 ps at tt. The row (<= 20 ps) holds; the plan's
static-phase budget (<= 10 ps, architecture.md, Budgets) is missed by 0.8-1.1 ps at taps 0 and 1.

Cause: between its pulses the pump pushes 33-44 nA into the filter at 125 C (the mean of the pump's
output current over the quiet 2 ns of a cycle in the run, tap 7 to tap 0; the .op of an idle pump
at T = 16 gives 38-46 nA). At T = 0 the pump gives 19.6 uA, so each cycle needs an extra
44 nA * 4 ns / 19.6 uA = 9 ps of DN: that is most of the figure, and the leakage falling from tap
0 to tap 7 is most of its spread. The rest (1-2 ps) is the REF/DIV path difference (DIV's driver
edge is 19 ps 80-20 at ss against REF's 10 ps) and the pump's mismatch at the rails. At tt the
idle pump leaks 0.4 nA (.op); the pump's output current in the quiet part of a cycle, still
recovering from its pulses, is +6 / -8 nA at tap 0 / 7, about 1 ps.

Why T = 0: with the ring's measured Kvco (3.0 GHz/V at ss, 4.7 at tt, 6.0 at ff) the law wants
Icp = 5 mA*MHz/V / (Kvco/N) = 20 / 13 / 10 uA, under the pump's floor B*Iu (19.6 / 24.6 / 31.8
uA), so the code is 0 at every corner (saturated at tt and ff). The pump's unit and base are being
re-set; a larger Icp at the same leakage shrinks this error in proportion (at T = 16, ~40 uA at ss,
it would be about 5 ps).

Fix: not in this bench; it is the pump's (leakage of the UP side's output and switch devices at
125 C), or a larger Icp. Recorded for the cp cell.
