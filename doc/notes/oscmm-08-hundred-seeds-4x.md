# oscmm: 100 seeds at 4, 5 and 6 GHz on the 4x ring (make oscmm-100)

`make -k -j2 oscmm-100` on commit 58ca6a1 (the ring and tap buffers at 4x, vco_v2i at 32x, oscmm's
2 ps steps): the oscmm bench with OSCMM_SEEDS=100 at tt, 25 C, plain wires (cw = 0.15 fF, cspine =
50 fF), one run a frequency, two at a time; 13.9 minutes wall, 21.1 CPU minutes of user time for the
make. Seeds 1..20 are the sign-off's 20 draws. Every run exited 0 (the 4 GHz run meets the
alt_period row; the 5 and 6 GHz runs print the figure at their own frequency). The machine ran the
datasheet's and other benches beside it (load average 6-9 on 8 cores).

| output | band (how) | worst (seed) | mean / sigma of the seeds' errors | seeds over 2 ps / 3 ps | rms rise / fall | cpu_min |
|---|---|---|---|---|---|---|
| 4 GHz (ring 2.0) | 18 (kvco.RECORDED's pick) | 2.649 ps (18) | 1.048 / 0.543 ps | 7 / 0 | 0.871 / 0.991 ps | 7.25 |
| 5 GHz (ring 2.5) | 23 (the search run's fit) | 2.109 ps (18) | 0.890 / 0.460 ps | 3 / 0 | 0.729 / 0.844 ps | 6.56 |
| 6 GHz (ring 3.0) | 27 (kvco.RECORDED's pick) | 1.900 ps (56) | 0.806 / 0.403 ps | 0 / 0 | 0.655 / 0.755 ps | 7.28 |

Against the first cut's 100 seeds (oscmm-03): the worst at 4 GHz falls from 5.92 to 2.65 ps and the
rms from 1.79 / 1.95 to 0.87 / 0.99 ps (x0.49 / x0.51, the sigma / 2 that design review G3 planned);
no seed is over 3 ps at any frequency (21, 10 and 2 were). Seed 18 is still the worst at 4 and 5
GHz, and the sign-off's 20 seeds hold the worst of the 100 at those two. The worst of 100 at 4 GHz
keeps 1.35 ps to the 4 ps row and 0.85 ps to the issue's 3.5 ps target.

Not run: the corners other than tt and the doubled wires at 100 seeds.
