# model bench: the search run read bands 3-10 % slow at its first points

**Case.** Search run of the model bench (`benches/kvco.py`), tt: the ring at the search tap in bands
8, 14, 20, 26, 31, NBV from a bench source at the bias's operating point behind 10 k and 0.1 pF.

**Failure.** The same bands read differently with the order of visit: band 31 at tap 3 read
3.699 GHz when measured first (4.0-4.4 ns) and 4.089 GHz when measured last; band 8 read 1.489 GHz
when first and 1.597 GHz after the fix. The ring's frequency was still rising at 4.3 ns (2.3, 2.8,
3.1, 3.4, 3.6, 3.7 GHz cycle by cycle), and the first tuning run found no whole period at its first
point. A band picked from such a run can be one off.

**Cause.** The NBV source's 10 k with 0.1 pF (1 ns) started with the supply ramp at 0.5 ns; at 4 ns NBV
was still about 3 % low, and the ring's floor current with it.

**Fix.** 1 k behind NBV (0.1 ns). Band 31 at tap 3 is then within 0.2 % of its final frequency by
1.6 ns; the first point's dwell is 2.5 ns. Band 26 at tap 3 reads 3.0588 GHz, the osc bench's
search figure (35 ns dwell with the bias cell) to the fourth digit.
