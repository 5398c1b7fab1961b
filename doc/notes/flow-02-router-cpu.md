# flow-02: the flow costs about 14 CPU minutes against the 5 planned

Symptom: the bench `flow` takes 14.1 to 15.6 CPU minutes (getrusage of run.py and its children), against
about 5 (6 at most) for each of its two runs in CI (the bench and the layout fault's rerun). About
11 of them are the detailed router's.

Cause: the router's first two iterations each rip up and route every net, whatever the count of
violations after the first, and each took 3.9 to 5.0 CPU minutes on this netlist (6,999 cells after
the flow's buffers, 539 of them tie cells for the flops' set pins; 453 tap cells; 7,728 nets). It
stops after the first only with no violation left, and every setting tried left 1,000 to 1,170
(r1: 1,052, of them 429 end-of-line keep-outs on M2, 266 re-checks, 112 shorts and 165 spacing
errors), about as many with the cells apart. Profiled on one thread (perf), a pass is mostly maze
search, cost updates and memory allocation.

| run | settings beyond 30 % / 0.40, ABC area, no timing- or routability-driven placement, no last gasp, no fill or IR drop | router: pin access, first and second pass (CPU) | router in all | flow in all |
|---|---|---|---|---|
| trial (before flow-01) | 50 % / 0.60, the flow's defaults | | 12.4 min | 18 min |
| a | none | 1:08, 4:25, 4:37 | 10.2 min | 16.3 min |
| b1 | cells 2 sites apart | 0:13, 4:40, 4:52 | 11.5 min | 16.0 min |
| b2 | top layer M5, no repair after global routing, `-no_pin_access` | none, 4:29, 4:57 | 11.1 min | 15.9 min |
| c1 | b1 and b2's last two, no metric reports, one thread | none, 4:25, 5:00 | 11.0 min | 13.4 min |
| c2 | c1 at 50 % / 0.60, two threads | none, 4:09, 4:34; a last pass of 5:45 | 17.0 min | 19.5 min |
| d1 | c2 with M2's global-routing capacity cut by 0.6 (FASTROUTE_TCL), one thread | none, 3:51, stopped | | |
| e1 | flow/config.mk with ABC's speed script and the synthesis buffers removed (6,144 cells) | none, 4:40, stopped | | |
| r1 | flow/config.mk (c1 on two threads) | none, 4:38, 4:40 | 10.9 min | 14.1 min |

Each run shared the machine with other runs, which moves a CPU figure by a few per cent; the same
layout on one and two threads (c1, r1) gave the same counts after every pass.

Not mended: the flow's figures are met (flow-01), but its run takes 14-17.5 CPU minutes where the
plan had 12 for logic, reset and flow together. The layout fault's rerun, first a whole flow (the
Gray unit slip, 14.7), is now a slip that ends the router after its first pass (flow_router_end_iter,
8.5-9.5 CPU minutes): the two runs take about 23-27 CPU minutes of CI's 200, not 29-30. What would move it, not tried: fewer cells in the logic itself (its 538 flops are ASAP7's
only resettable flop, with a set pin that takes a tie cell each and an inverted output).
