# oscmm: 3 ps steps misread the 4x ring's seeds by up to 0.56 ps

**Failure.** oscmm at tt on the 4x ring, run twice on netlists that differ only in the dummy tap
buffers' loads (runs b-oscmm-tt on 8c8c6f8 and b-oscmm-tt2 on 880b852): the doubled-wire point, every
seed at 3 ps in both runs, moved no seed by more than 0.011 ps, but the plain point moved seeds 2, 5,
8, 9 and 19 by 0.2-0.5 ps, each at 3 ps in both runs (seed 5 rises -1.653 / -1.157 ps), and the
doubled-wire nominal ring by 0.77 ps (rises +0.40 / -0.38 ps). oscmm-01 had put the 3 ps step's error
at +-0.2 ps on the first cut.

**Cause.** Runs of chosen seeds again at 1 ps and of every seed at 2 ps (tt, plain wires, the bench's
calibration and first VCTRL; scratch scripts on the bench's functions, runs b-grp/tt-fine and
b-grp/tt-2ps, 1.27 and 2.86 CPU minutes):

| seed | 3 ps (b-oscmm-tt2) rise / fall | 2 ps | 1 ps |
|---|---|---|---|
| 0 | -0.003 / -0.007 (2 ps: stalled at 3) | -0.003 / -0.007 | +0.008 / -0.009 |
| 2 | +1.659 / +0.680 | +1.382 / +0.902 | +1.370 / +0.887 |
| 5 | -1.157 / -0.913 | -1.235 / -0.935 | -1.229 / -0.929 |
| 18 | -1.235 / -2.663 | -0.929 / -2.681 | -0.919 / -2.689 |
| 19 | -0.220 / -1.253 | -0.621 / -1.825 | -0.608 / -1.812 |

2 ps reads within 0.015 ps of 1 ps; 3 ps errs by up to 0.56 ps (seed 19's falls), and by how much
depends on where the seed's edges fall on the step grid, so two nearly equal decks read differently.
At ss (all at 3 ps, against 2 ps: b-oscmm-ss2, b-oscmm-ss3) the largest moves are 0.27 ps (plain)
and 0.16 ps (doubled wires). The worst seed (18) read 2.663 ps at 3 ps and 2.681 at 2 ps.

**Fix** (benches/oscmm.py, bbc0b9f). STEPS is 2 ps then 1.5 ps at 0 C and above, as below 0 C. The tt
run at 2 ps costs 2.19-2.86 CPU minutes against 2.19 at 3 ps on the same loaded machine, inside the
plan's 4 a run.
