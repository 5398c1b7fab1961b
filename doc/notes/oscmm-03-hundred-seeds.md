# oscmm: 100 seeds at 4, 5 and 6 GHz (make oscmm-100)

`make -k -j2 oscmm-100`: the oscmm bench (oscmm-01) with OSCMM_SEEDS=100 at tt, 25 C, plain wires
(cw = 0.15 fF, cspine = 50 fF), one run a frequency, two at a time. The 4 and 5 GHz runs on the
bench's code of fee9289, the 6 GHz run on a03477f (the same decks and reading). Seeds 1..20 are the
sign-off's 20 draws, so the sign-off's worst seed is among these. Every run exited 1: the 4 GHz run
misses the alt_period row, and the 5 and 6 GHz runs print no alt_period_err_ps (the row is at 4 GHz);
their figures are in the runs' comment lines. Load average 7.8-9.8 on 8 cores.

| output | band (how) | worst (seed) | mean / sigma of the seeds' errors | seeds over 3 ps / 4 ps | rms rise / fall | nominal ring's reading | cpu_min |
|---|---|---|---|---|---|---|---|
| 4 GHz (ring 2.0) | 19 (recorded pick, confirmed) | 5.92 ps (18) | 2.09 / 1.08 ps | 21 / 4 | 1.79 / 1.95 ps | -0.03 / -0.00 ps | 11.75 |
| 5 GHz (ring 2.5) | 24 (search run's fit, confirmed) | 4.79 ps (18) | 1.74 / 0.89 ps | 10 / 1 | 1.47 / 1.61 ps | -0.02 / -0.01 ps | 11.13 |
| 6 GHz (ring 3.0) | 27 (recorded pick, confirmed) | 3.89 ps (18) | 1.48 / 0.74 ps | 2 / 0 | 1.24 / 1.38 ps | -0.02 / +0.03 ps | 9.68 |

- The error falls about as the period: 4 to 6 GHz divides the rms by 1.44 (rises) and 1.42 (falls),
  against 1.5 for the period. So 4 GHz, the row's frequency, is the worst case; at 6 GHz the worst
  of 100 is under the 4 ps row but over the 3 ps target.
- Seed 18 is the worst at every frequency and stands apart: at 4 GHz the next are 4.64 (32, rises),
  4.06 (46, falls), 4.05 (15, falls) and 4.00 ps (7, rises). Seeds over 4 ps at 4 GHz: 15, 18, 32, 46. Over 3 ps: 2, 3, 7, 9,
  15, 18, 19, 31, 32, 38, 44, 46, 51, 53, 55, 56, 61, 63, 85, 90, 98.
- With 100 seeds the signed means are +0.02 to +0.07 ps (rise and fall), against -0.37 / -0.82 ps for
  the first 20 at tt: no systematic part, as the nominal ring's reading says.
- Every seed ran within 1.2 % of its frequency at the VCTRL that first_vctrl gave it (-1.18 to
  +1.82 %): no run again in 300 seeds. No run stalled at 3 ps.
- The 100-seed runs took 9.7-11.8 CPU minutes each (101 seed runs, a tune run, and the search run at
  5 GHz), about 6 CPU seconds a seed's run on the loaded machine.

Not done: the corners other than tt, and the doubled wires, at 100 seeds.
