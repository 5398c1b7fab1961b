# bias: the VPRE buffer's input pair starved at the low taps (review F3)

Runs: scratch deck `f3` (bias + the built lpf + vco_v2i on NBV, one pump unit on NB; supply ramped
from 0, EN at 1.2 ns, PRE high with EN; SEL through 500 ohm, 50 ps edges; taps 0 (from 0 V), 7, 0,
3, 0, 7, 3, 4, 150 ns each; trap, 10 ps maximum step) and deck `opdc` (.op at every tap). Corners:
tt; ss 0.665 V at -40 C and 125 C (kr = kc = 1.2); ff 0.735 V at -40 C and 125 C (0.8); cw 0.15 fF.
Settling is the time from the SEL edge until the node stays within 2 mV of its level at the end of
the 150 ns; X is the lpf's R-C1 node (C1), VCTRL carries C2.

## Case

First cut, ss -40 C, 0.665 V: from 0 V after EN to tap 0, VPRE took 70 ns, X 61 ns; tap 7 to 0:
VPRE 71 ns, X 63 ns; tap 3 to 0: 57 / 49 ns. (tt: 18 / 29 ns from 0 V.) The notes and the ring
bench put this on the bias start-up; the reference is up in ~1 ns (bias-09, corrected).

## Cause

The input pair was nmos_lvt: at ss -40 C its Vgs is 0.27-0.31 V at 0.25-1 uA a fin, above tap 0
(0.30*VDD = 0.200 V). At the low taps the pair and its tail ran in deep subthreshold: VPRE left 0 V
on nA, and near tap 0 the loop had almost no gain to pull VPRE down.

## Fix, and the attempts on the way

1. A PMOS (slvt) pair beside the NMOS pair, both mirror-loaded, outputs tied at B (deck run v1): the
   start from 0 V fell to 14 ns at ss -40 C, but tap 7 to 0 stayed 76 ns and tt tap 0 sat 14.8 mV
   high. A mirror-loaded pair's output device needs its drain inside the pair's range: B could not
   rise above the P pair's tail node at tap 0, so each half clipped the other.
2. The two pairs folded by four current mirrors into one summing node B (a complementary
   symmetrical OTA: B swings rail to rail, each pair drops out cleanly when starved; v2): VPRE
   settles in 2-28 ns at ss -40 C. Offset +0.5..+3.6 mV (tt): the N pair's drains (PMOS diodes,
   lvt l=80n) left it no drain room at tap 7.
3. Mirrors at l=160n (v3, v5): worse, +16 mV and +19 mV at tap 7 (tt, ff 125 C): the longer PMOS
   diode sits lower still.
4. slvt mirrors (v4): +0.2..+5.3 mV; with the N pair lvt (CS lower, v6): -0.3..+3.6 mV; NMOS mirrors
   lvt (SK near B, v8): -3.8..+2.5 mV, tap 0 at ss 125 C short of drain room for the P pair; NMOS
   mirrors at 8 fins (v9, kept): -0.4..+3.2 mV over all taps and corners.

Kept: nmos_lvt N pair l=40n 8 fins (upper taps), pmos_slvt P pair l=40n 8 fins (lower taps), PMOS
mirrors slvt l=80n 4 fins, NMOS mirrors lvt l=80n 8 fins, 8 uA tails, the first cut's push-pull
output stage. The lpf (C1 through its PRE switch) is unchanged.

## Result

Settling at every corner in bias-12-measured.md. At ss -40 C from 0 V to tap 0: VPRE 2.1 ns,
VCTRL 18.0 ns, X 38.8 ns (was 70 / 71 / 61); tap 7 to 0: 27 / 33 / 53 ns (was 71 / 72 / 63). Worst
over all moves and corners: X 71.2 ns (ss 125 C, tap 0 to 7), against 80 ns; the lpf's PRE switch
into C1 sets most of it. Systematic VPRE - tap: -0.4..+3.2 mV.
