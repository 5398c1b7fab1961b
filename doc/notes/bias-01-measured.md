# bias: measured, first cut on transistors

Superseded for the buffer, NBV and power by bias-12-measured.md (second cut); kept as the first cut's record.

Runs: scratch decks on the built netlist `build/cells/bias.spice` with the built lpf
(`build/cells/lpf.spice`) as the load of VPRE and one mirror unit (nmos_lvt l=80n nfin=2, drain held
at 0.35 V) on NB and on NBV. EN, PRE and SEL0-2 come from sources at the corner's VDD through 1 kohm
with 50 ps edges. ngspice 45, BSIM-CMG through OSDI, trap. Corners: tt (7nm_TT, 0.700 V, 25 C,
kr = kc = 1.0), ss (7nm_SS, 0.665 V, 125 C, 1.2), ff (7nm_FF, 0.735 V, -40 C, 0.8), cw = 0.15 fF; where
named also tt at -40 and 125 C, ss at -40 C, ff at 125 C (each with its own kr, kc) and cw = 0.3 fF.

The cell: 24 transistors, 10 resistors, 19 wire-load capacitors, no other capacitor.

## Unit current (deck `acc`, .op; NB's mirror unit, NBV's reads the same)

| | tt 25 | ss 125 | ff -40 | tt -40 | tt 125 | ss -40 | ff 125 |
|---|---|---|---|---|---|---|---|
| Iu (uA) | 1.498 | 1.174 | 1.935 | 1.562 | 1.375 | 1.305 | 1.697 |
| Iu*kr / 1.498 | 1.00 | 0.94 | 1.03 | 1.04 | 0.92 | 1.05 | 0.91 |

Iu = Vgs(unit at Iu)/(200k*kr). The unit's Vgs at 1.5 uA hardly moves over process (0.283 V at ss,
125 C to 0.294 V at ff, -40 C), so Iu follows 1/kr within -9..+5 %, and the pump's Icp*R of the
filter with it. Iu falls with temperature, -12 % from -40 to 125 C at tt. Supply at tt: 1.483 uA at
0.665 V, 1.511 uA at 0.735 V. kr alone at tt: 1.924 uA at 0.8, 1.221 uA at 1.2.

## VPRE against the tap (deck `acc`, .op, PRE high, all eight taps)

| corner | VPRE - tap, taps 0..7 (mV) |
|---|---|
| tt 25 | -0.89 -0.49 -0.19 +0.01 +0.09 +0.16 +0.22 +0.34 |
| ss 125 | -1.41 -0.81 -0.36 -0.05 +0.13 +0.27 +0.41 +0.65 |
| ff -40 | -0.86 -0.45 -0.21 -0.07 -0.04 -0.01 +0.01 +0.04 |
| tt -40 | -0.91 -0.44 -0.15 +0.05 +0.13 +0.19 +0.24 +0.33 |
| tt 125 | -1.34 -0.83 -0.48 -0.26 -0.17 -0.10 -0.07 -0.04 |
| ss -40 | -0.98 -0.45 -0.10 +0.15 +0.30 +0.40 +0.50 +0.65 |
| ff 125 | -1.30 -0.86 -0.58 -0.43 -0.40 -0.39 -0.44 -0.61 |

The tap divider itself is within 0.08 mV of (0.30 + 0.40*k/7)*VDD; the rest is the buffer. The
cw = 0.3 fF run (tt, ss, ff) gives the same figures (a DC result). Worst |VPRE - tap|: 1.41 mV.

## Drive (deck `drv`, .op, VPRE held 30 mV from the tap)

Source at 0.7*VDD - 30 mV / sink at 0.3*VDD + 30 mV: tt 871 / 602 uA, ss 500 / 360 uA, ff 1476 /
943 uA, ss at -40 C 778 / 480 uA.

## Preset settling (deck `tr`, transient, 0.1 ns maximum step)

EN ramps in 20 ns from 20 ns, PRE rises at 300 ns, SEL steps 0 -> 7 at 700 ns and 7 -> 0 at 1100 ns,
PRE falls at 1500 ns. Time from the SEL edge until the node stays within 2 mV of the tap:

| corner | 0->7: X / VCTRL / VPRE (ns) | 7->0: X / VCTRL / VPRE (ns) |
|---|---|---|
| tt | 112.6 / 54.9 / 17.0 | 78.5 / 27.9 / 4.3 |
| ss | 187.9 / 97.7 / 42.2 | 125.8 / 52.5 / 18.0 |
| ff | 63.4 / 29.5 / 6.4 | 45.1 / 9.9 / 20.4 |
| ss, cw = 0.3 fF | 188.0 / 97.8 / 42.3 | 125.9 / 52.5 / 18.0 |

X is the lpf's R-C1 node. The same lpf preset by an ideal voltage step on VPRE (deck `bound`, no bias
cell, a limit and not a bench of the IP) settles X in 113.5 / 84.0 ns (tt), 192.5 / 137.0 ns (ss),
62.3 / 49.0 ns (ff): the lpf's PRE switch into C1 sets these times, not the buffer
(bias-08-preset-settling.md). One-step moves (deck `ss`, taps 3 <-> 4, tt/ss/ff): VPRE overshoots
0.23..0.64 mV of a 38..42 mV step and is within 0.5 mV after 0.7..1.7 ns; X takes 94..97 ns at ss.
With VPRE loaded only by 5 fF (same devices, lpf removed) the overshoot is 0.13 mV or less.

## Power (deck `tr`, average VDD current)

- EN low: 0.004 uW (tt), 0.10 uW (ss), 0.0004 uW (ff); NB and NBV at 0.3 uV, 22 uV, 5 nV.
- Locked, EN high and PRE low: 4.11 uW (tt), 3.10 uW (ss), 5.60 uW (ff).
- PRE high, idle at the tap: 65.7 uW (tt), 63.3 uW (ss), 84.5 uW (ff); over all taps at tt
  65.7..68.5 uW; at the temperature ends 16.9 uW (ss, -40 C) to 190 uW (ff, 125 C), the push-pull
  stage's idle current.
- The logic lines feed the tap divider and the start-up resistor: under 0.5 uA for EN and SEL0-2
  together.

## Idle output (deck `misc`, .op, PRE low, VCTRL held at 0.25 V and at 0.45 V)

Current that the idle bias cell puts into the filter: 0.95 nA or less at tt, 25 C; 0.5 nA or less at
tt, ss, ff at 125 C. VPRE floats at 0.21..0.36 V at 125 C and 0.02..0.04 V at 25 and -40 C, where
every leakage is in the pA range.

## Start-up and enable (decks `su`, `tr`, `misc`)

- EN ramp from 0 to VDD over 2 us (0.1 ns maximum step), and VDD ramp over 2 us with EN tied to VDD
  through 1 kohm: NB's unit reaches its final current at all seven corner-temperature points above;
  90 % of it once EN is 0.40..0.56 V.
- 20 ns EN ramp: the unit carries 1 uA 12.5..16.2 ns after EN starts to rise (tt, ss, ff).
- EN low with PRE high and SEL = 7: buffer off, VPRE takes the filter's voltage through the lpf's
  switches; the PRE line then draws 7.8..13 uA into the EN-low pull-downs of PE and TB.

## Cost in simulation

Deck `timing` (bias + lpf + the two units, 36 BSIM-CMG devices, tt, 1.7 us at 5 ps maximum step):
340,035 steps, 680,377 Newton iterations, 269 s, so 0.79 ms per step (0.39 ms per iteration); the
bias cell is 24 of the 36 devices. At 0.1 ns maximum step (deck `tr`): 17,045 steps in 14.4 s.

## Not run

Noise of NB and NBV (nothing filters NBV below the diode's own pole; the kit's cards have no flicker
parameters), mismatch (the input pair's random offset adds to the figures above), sf/fs process
corners (not in the kit), the closed loop with this cell on transistors, SEL changing while PRE
rises, settling at tt and ff with cw = 0.3 fF.
