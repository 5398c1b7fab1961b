# oscmm: the alternate period misses its row at every corner

**Failure.** With 15 mV/sqrt(nfin) threshold offsets on every device of the ring, tap buffers,
doubler and output buffer (oscmm, 20 seeds, 4 GHz out, commit fee9289), the worst seed's
alternate-period error is 5.92 ps at tt, 6.22 at ss, 5.67 at ff, and 5.86 / 6.40 / 5.65 ps with
doubled wires: over the 4 ps row and the plan's 3 ps target everywhere (figures per seed in
oscmm-01). The rms over seeds is 2.0-2.4 ps (rises) and 2.2-2.7 ps (falls): a per-edge sigma of
0.70-0.95 ps (rms / (2 sqrt 2)) against the plan's 0.35 ps for each of ring, tap and XOR. Seven seeds
of 20 pass 3 ps at tt and at ss (2, 3, 7, 9, 15, 18, 19); two pass 4 ps at tt (15, 18), four at ss
(7, 9, 15, 18).

**Cause, by cell.** Scratch runs at tt (band 19, the nominal's VCTRL 0.33108 V, 3 ps, same schedule
as the bench; script not committed): each of the 20 seeds again with its offsets kept in one group
of cells and zero elsewhere. The groups add up to the whole seed within 0.25 ps (seed 18 falls:
-2.87 stages, -3.21 tap buffers, +0.20 doubler and output buffer, -5.88 in all against the whole
run's -5.92; the largest gaps, 0.20-0.25 ps at seeds 10, 15 and 16, hold the whole runs' own VCTRL,
1-46 mV off the nominal's that the group runs use, and the 3 ps runs' +-0.2 ps floor). vco_v2i's
offsets alone read under 0.05 ps (seeds 3, 7, 15, 18): they move the frequency only.

| offsets in | rms rise / fall (ps) | per-edge sigma rise / fall (ps) | share of the variance, rise / fall |
|---|---|---|---|
| the four vco_stage | 1.70 / 1.20 | 0.60 / 0.42 | 63 / 50 % |
| the eight tap buffers | 1.22 / 1.08 | 0.43 / 0.38 | 33 / 41 % |
| doubler and output buffer | 0.44 / 0.49 | 0.16 / 0.17 | 4 / 8 % |

The root of the three groups' summed variances is 2.14 / 1.69 ps against the whole runs' rms of
2.06 / 2.30 ps (tt): with 20 seeds the cross terms are not small. The ring stages carry most of it,
then the tap buffers; the doubler and output buffer (dbl-04's sizing) are within their budget. vco-06
put the tap buffers at 0.28 / 0.25 ps a buffer at tt on the IP-to-QP skew; here an output period's
error takes two buffers' edges (IP and IN, or QP and QN), about 0.4 ps an edge, and the ring stages'
duty error was not measured before this bench. Rise-to-rise periods carry Q's duty error and
fall-to-fall I's (dbl-01): both are large (seed 7 rises -4.0 ps, seed 18 falls -5.9 ps, seed 32 of
the 100 rises +4.6 ps), so a duty trim on I's tap alone (the plan's named fix) would leave seeds 2,
3 and 7 at 3.2-4.3 ps on their rising edges (tt and ss).

**Fix (not made).** Either halve the per-edge sigma of the ring stages and the tap buffers (about 4x
the fins of the stages' input pair and keepers and of the tap buffers' first inverter, which moves
the ring's load, its bands, Kvco, power and noise, every row of osc, model and loop), or trim the
duty of both I and Q at calibration (two comparators on RC-averaged I and Q, a trim on each tap).
Either changes cells that every other row rests on, so it waits for the team's choice; the bench
stands as it is to judge it.
