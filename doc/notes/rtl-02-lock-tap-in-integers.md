# rtl-02: the lock tap in exact integers was too large

First version (commit d570388): k = round(3 + 4 ln(T/a) / ln(b/a)) decided exactly as
a^(8-e) b^max(e,0) <= T^8 b^max(-e,0), e = 2j - 7, by a binary search over j with two sequential
multipliers (130 x 10 and 79 x 10 bits; a^13 for j = 1 needs 130 bits). It matched
model.corner.lock_tap on 4,008 cases, took 25 cycles, and synthesised (Yosys `synth`, generic
cells) to 21,850 cells, against a budget of a few thousand for the flow's CPU minutes. The
combinational form (all products at once) passed 55,000 cells before ABC.

Cause: exactness needs the whole products; each bit of a 130-bit product costs an adder cell.

Fix (commit 31d6435): the tests in log2. log2 of a 10-bit count by shift and add (the greedy product
of (1 + 2^-k), k = 1..28, two steps a cycle, 30 fraction bits: error under 2^-25), log2 c3 taken
during the tap-7 count, log2 c7 after it, log2(32 N) from a table, and the seven tests
8 log2(T/a) + 7 log2(b/a) >= 2 j log2(b/a) one a cycle against a running sum. 5,740 cells in all;
it can differ from the model's float only within about 1e-5 of a tie, and matched on every case of
tests/test_rtl.py. TAP_CYCLES, the cycles between the last gain count and the lock-tap preset, is
25 with it (the first cut's 28).
