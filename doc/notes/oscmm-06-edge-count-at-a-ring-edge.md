# oscmm: a working doubler counted 2.25 edges a ring cycle

**Failure.** oscmm at ss with doubled wires (cw 0.3 fF, cspine 100 fF) on the 4x ring (5ae46cf's cells,
run before that commit's bench) stopped at seed 3: "2.250 output fall edges a ring cycle, not 2: the
doubler does not double". Its spine was clean: ten falls 249.7-250.2 ps apart, full swing (0.000 to
0.666 V), CK periods 499.8-500.0 ps.

**Cause.** edges_per_cycle counted the output's like edges between the first and the last CK rising
edge after 2.2 ns (4 ring cycles). At this point the path from I's edge through the tap buffer,
doubler and output buffer is about an eighth of the ring period, so the spine's falls sit on CK's
rising edges: the first fall came 0.1 ps after the first CK edge and the ninth 0.1 ps before the
last, 9 falls in 4 cycles. Any point whose output edges land within the periods' alternation of a
CK edge can be flagged so.

**Fix** (benches/oscmm.py, 5ae46cf). The count runs over whole ring cycles from a quarter ring cycle
after the first output edge past the first CK edge, midway between two like edges of a working
doubler, so no window edge sits near an output edge. Tests in tests/test_oscmm.py: that case (an edge
0.1 ps after the first CK edge) reads 2.0; one edge a cycle reads 1.0; an extra edge reads 2.25; a
stopped ring fails. The rerun (run b-oscmm-ss2) read every seed; seed 3 reads 2.0 edges a cycle and
its alternate period -1.579 / +0.366 ps.
