# pfdcp: a zero far past the offsets stopped the bench with no figure

**Case.** With the planted fault cp_up_switch_fins (tests/faults/cp_up_switch_fins.patch: cp's UP
source switch at 64 fins for 16) the bench at ss stopped: "the charge per cycle is above zero at
every offset from -71.9 to -40.3 ps: no bracket" (`signoff sim signoff/kilnpll.toml pfdcp --corner
ss --at temp=125` on a patched copy of 64b1339). static_phase got no figure, and signoff counts a
fault that only crashes its bench as not caught.

**Cause.** The static runs place their two offsets (15.8 ps apart) about the zero that the idle
pump's leakage predicts, and a tap whose zero lies outside them ran once more at WIDE's offset,
15.8 ps further on; past that the bench raised. The prediction counts only the leakage (-52.6 ps at
tap 0 with the fault), while the faulty pump's UP current also ran 18 % over DN's (23.10 against
19.45 uA at T = 31), and the zero lay at -97 ps, past the one further offset (-76.2 ps nominal).

**Fix.** A tap outside the first two offsets runs next at WIDE's offset as before, or, where the
straight line through its two offsets already points past WIDE's, at that line's zero, STEP_MARGIN
= 7.9 ps further on (`pumpmeas.step_past`); a tap still outside runs again at the line through its
two offsets nearest the zero, up to FAR_ROUNDS = 3 more runs. The taps of one side share a run at
the farthest of their offsets (`far_sides`), and an offset past +-1 ns (a quarter of the reference
period) is an error ("the pump does not regulate"). The figure is still interpolated between two
measured offsets that bracket the zero, never extrapolated. A design whose zeros lie within the
first two offsets, or whose line points inside WIDE's, runs exactly as before (the same decks at
the same offsets), so no committed figure moves.

Tests (tests/test_pfdcp.py): step_past's known answers on both sides, on a bent curve (the two
offsets nearest the zero, not the others), and its refusals (a zero already bracketed, a falling
charge, equal offsets, one offset, a NaN, no margin); far_sides in both orders and past its reach;
static_phase with a stand-in pump whose zeros are known: -83 ps (past WIDE: one run at the line's
offset) and -60 ps (within WIDE: at WIDE's) from a -52 ps prediction; a charge whose slope falls to
a third, so that the first line falls short and a second step is taken; a near zero in the first
two runs only; a zero at -2 ns refused.

**Runs** (8 cores shared with other runs, load average 2-11):

| run | bench | static_phase | pump decks past the first two | CPU min |
|---|---|---|---|---|
| ss, cp_up_switch_fins, main point | first fix (WIDE, then the line) | 96.94 ps (tap 0; zeros -94.2..-96.9) | 3 (WIDE x2, -109.1 ps) | 3.62 |
| ss, cp_up_switch_fins, doubled wires | same | 101.82 ps | 3 | 4.22 |
| tt / ss / ff, cp_up_switch_fins (signoff, --items=static_phase) | same | 39.80 / 96.94 / 48.64 ps | 3 each | 3.07 / 2.65 / 2.94 |
| tt / ss / ff, cp_up_switch_fins (signoff, --items=static_phase) | as committed (the line first where it points past WIDE) | 39.82 / 96.94 / 48.58 ps | 1 each | 2.36 / 2.27 / 3.19 |
| ss, clean, main point | first fix | 12.02 ps (tap 0), every zero within the first two offsets | 0 | 1.34 |
| ss, clean, doubled wires | as committed | 12.16 ps (tap 0); taps 0 and 1 outside the first two offsets, their line inside WIDE's: WIDE's run (-33.1 ps), as before | 1 | 2.18 |
| tt, clean, main point | as committed | 3.129 ps (tap 0), as the datasheet's 3.129 (`make` at tt) | 0 | 1.56 |

The two versions agree to 0.07 ps on the faulty pump, where they interpolate between different
offsets. The clean run took the unchanged path.

The last CI's printout (9483755) names only the rows that failed, so its ss figure for this row is
not at hand; pfdcp-04 read 13.60 ps at ss with an earlier pump.

The clean bench at ff hot (crossings-01, as committed) also kept its zeros within the first two
offsets. Not run: the clean bench at the ff corner and at ss's main point after the second change
(their paths are the ones the tests show unchanged), and a fault whose zero lies on the positive
side (the tests hold that side).
