# flow-01: the logic through the stock OpenROAD flow, and the layout fault

What was built: flow/ (run.py, config.mk, kilnpll_ctrl.sdc, report.tcl, README.md), the bench
`flow` in signoff/kilnpll.toml (rows slack_setup, slack_hold, route_violations), tests/test_flow.py
with its cases (tests/cases/flow_*), and the layout fault flow_router_end_iter
(tests/faults/flow_router_end_iter.patch). flow/README.md has the settings, the constraints and
what each figure counts.

## Settings and why

- read_slang on rtl/*.sv, synthesis at CORNER = WC with ABC's area script: 6,270 cells, 720 um2
  (ABC's speed script: 6,144 cells, 736 um2; the detailed router's first pass cost the same, 4:40).
- CORNERS = slow fast (WC and BC NLDM lists): the flow repairs both corners. HOLD_SLACK_MARGIN =
  25 ps: the hold repair runs on placement estimates; with the margin the extracted worst hold
  slack at the fast corner is 24 ps.
- Utilisation 30 %, density 0.40; 50 % with 0.60 cost more (below). Cells two sites apart: the
  pin access of global routing fell from 81 to 15 CPU seconds, with about as many violations
  after the router's first pass (1,108 against 1,053).
- The router takes global routing's access points (`-no_pin_access`); without, it ran pin access a
  second time (68 CPU s).
- No timing- or routability-driven placement, no last-gasp or post-global-route repair, no
  per-stage metric reports, no IR drop: the timing has room at both corners (below), and the metric
  reports alone took about 30 CPU s over the placement stages. The platform's fill and decap cells
  fill the rows after routing (5_3_fillcell, under 1 CPU s): the first version left them out; with
  them every figure but the cell count reads the same (a scratch run on f53d69a's flow with fill:
  15.4 CPU minutes, slack and routing as below).
- NUM_CORES = 2: one thread took the same CPU time (the router's passes 4:25 and 5:00 on one
  thread, 4:38 and 4:40 on two, the same violations after each).

## Figures

Run: `signoff sim signoff/kilnpll.toml flow` in the project at e6d5d7d (no transistor corner: the
flow times its Liberty corners, slow SS 0.63 V 100 C and fast FF 0.77 V 25 C), routed, OpenRCX
parasitics, propagated clocks, 5 % derate. flow/run.py run outside signoff on the same files (r1,
flow-02) gave the same figures.

| figure | slow | fast | row |
|---|---|---|---|
| worst setup slack | 0.023 ns | 0.218 ns | slack_setup 0.023 ns, met |
| worst hold slack | 0.055 ns | 0.024 ns | slack_hold 0.024 ns, met |
| router's violations left | | | route_violations 0, met |
| Gray bits timed against their 1.6 ns max delay | 10 of 10, slack 1.437 ns | 10 of 10, 1.529 ns | |
| half-cycle path into rel_early, captured at 2.0 ns | 1.587 ns | 1.817 ns | |

- Worst setup: RSTB's early rise, rel_early to the port rstb at the slow corner: REF's fall, 186 ps
  of clock tree, 103 ps clock to output, 87 ps of gate and output buffer, against 0.4 ns after the
  fall. Worst hold: the second flop of a Gray bit's synchroniser at the fast corner.
- Die 50.995 x 50.995 um (2,600 um2), core 48.924 x 48.870 um (2,391 um2); 6,999 standard cells
  (the flow's buffers and clock tree included, tap and fill cells not) of 779 um2, 453 tap cells,
  and 14,264 fill and decap cells (`signoff sim signoff/kilnpll.toml flow` on 8b74adf: the same
  slack and routing figures, cpu_min 17.5 with two flows and other runs on the machine).
- Power 1.09 mW at the fast corner (report_power, inputs toggling 0.1 a REF cycle, clocks at their
  SDC rates; an estimate, not from a simulation's activity).
- cpu_min 15.58 (14.07 in r1 on the same layout, with less load on the machine); flow-02.
- layout.png in the run folder, 900 x 900 pixels.

## Failures met on the way

1. Clock groups dropped the Gray bound. With `set_clock_groups -asynchronous -group REF -group DIV`
   and `set_max_delay 1600 -ignore_clock_latency -from DIV -to REF`, OpenSTA (sta 3.1.0, on the
   synthesised netlist) reported the Gray paths as unconstrained: groups outrank the max delay as
   false paths do. Fix: no clock groups; the max delay with a hold false path in each direction
   (the REF to DIV one is the synchronised reset into the DIV counter), and report.tcl counts the
   Gray endpoints timed against the max delay at each corner; run.py fails unless all ten are.
2. The first trial's CPU, 16.3 minutes (utilisation 30 %, density 0.40, the flow's defaults
   otherwise): pin access ran twice (81 s in global routing, 68 s in the router), and the router
   took 10.2 minutes. The settings above bring it to 14.1-15.6 minutes; the router's two full passes
   remain (flow-02).
3. 274 drivers without parasitics after reading the SPEF: the unused outputs of half adders, the
   clock tree's dummy loads and the unused inputs wdata[6] and wdata[7], all with no load.
   report.tcl counts only drivers whose net has a load (0), and run.py fails on any.
4. The layout picture in the platform's asap7.lyp on white showed nothing but its pale fills; it is
   drawn on black with the metal and via layers M1 to M7 only.

## The layout fault

First version, caught and not kept for its cost: the Gray bits' max delay written 1.6, a figure in
ns, in the ps SDC. The flow then bounds each Gray bit at 1.6 ps, less than the DIV flop's
clock-to-output delay. Run on a scratch clone at bb49173 (`signoff sim signoff/kilnpll.toml flow`):
setup_slack_ns -0.142 (the Gray paths at the slow corner; -0.061 at the fast one), gray_slack_ns
-0.142, hold 0.0248 ns and 0 violations (clean: 0.0244 ns, 0), row slack_setup missed; cpu_min
14.68, a whole flow's cost on top of the bench's own (flow-02).

The fault in CI, flow_router_end_iter: a debugging cap on the detailed router's passes,
`-droute_end_iter 0`, left in flow/config.mk from a look at the router's first pass. The router stops
after that pass and the layout keeps its DRC violations; the flow goes on to the end. Run on a
scratch clone of 8b74adf with the patch applied (`python3 flow/run.py`): route_violations 1052
(445 end-of-line keep-out, 165 metal spacing, 112 shorts, 61 end-of-line spacing, 3 cut spacing and
266 regions marked for recheck, on M1 and M2), row route_violations missed; slack as the clean flow
(setup 0.0216 ns, hold 0.0243 ns); cpu_min 9.45 (8.45 in a first run on f53d69a's flow). A cap of 1
ran two passes (129 violations) at the clean flow's cost (13.7).
