# rtl-05: the release started the divider half a REF period late

Found by the logic bench (on the RTL at 44d5e8d): at every release RSTB rose
on the release edge, a REF rising edge, so the divider's first fall came N ring cycles (about one
REF period) later, near the next REF rising edge. The PFD compares falling edges: it saw REF fall
2 ns after the release and DIV about 1.85-1.89 ns after that (cold_tt_125_n10: first phase errors
+1890, +1480, +1004 ps; cold_ss_125_n12: +1850, +1453, +973 ps). model.corner.release starts from
phase errors within +-1/2 ring period (+-0.2 ns), so the model's cold_lock and relock did not count
this start; the bench's releases still locked inside the rows (cold 1.96-2.51 us, relock 88-210
cycles).

Cause: with rising-edge flops only, RSTB can rise only on REF's rising edge, half a period from the
falling edges that the PFD compares.

Fix (commit d59c47b, rtl/kilnpll_seq.sv `rel_early`): one flop on REF's falling edge raises
RSTB in the middle of the lock-tap preset's last cycle, half a cycle before the release edge;
RSTB = that flop OR the rising-edge flop, which overlap by half a cycle on each side, so RSTB rises
once and cannot glitch. The first fall then comes at REF's first falling edge after the release
(within the ring's frequency error: N ring cycles at the tap's start error of up to ~2.5 % is
within +-0.1 ns). tests/test_rtl.py checks that RSTB rises 2.000 ns before the release in the cold start and in a relock;
the windows of the search and the gain counts keep RSTB on the rising edge (their counts are
model.corner's). The logic bench's rerun of the releases is its own.

Not done: the interface's clocking rule changed by this flop; the flow (not built) must time the
half-cycle path into it.
