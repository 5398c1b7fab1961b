# flow

The logic, `kilnpll_ctrl` (rtl/*.sv), through the kit's stock OpenROAD-flow-scripts platform asap7
($FLOW_HOME), from the RTL to a routed layout, timed at the slow and fast corners with a 5 % derate.
Bench `flow` in signoff/kilnpll.toml (rows slack_setup, slack_hold, route_violations).

| file | |
|---|---|
| `run.py` | the bench: the flow's Makefile to `finish`, then `report.tcl`, then the layout picture; prints the figures |
| `config.mk` | the flow's settings (DESIGN_CONFIG) |
| `kilnpll_ctrl.sdc` | the constraints, in the platform's units (ps, fF) |
| `report.tcl` | slack, the Gray and half-cycle paths, power, floorplan and cells of 6_final.odb |

    python3 flow/run.py                          # in build/flow
    signoff sim signoff/kilnpll.toml flow        # in signoff's run folder

The run folder holds `orfs/` (the flow's WORK_HOME: logs, reports, results), `flow.log`,
`report.log`, `timing_paths.rpt` (the full paths behind the figures) and `layout.png`; nothing
else is written in the project. The script exits non-zero when a stage fails, a report is missing, or a line it
needs can't be read; a failure prints `cpu_min` only.

## Settings (config.mk)

- Synthesis by Yosys's read_slang (SYNTH_HDL_FRONTEND = slang) at CORNER = WC; ABC's area script.
- CORNERS = slow fast, SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES), FAST_LIB_FILES = $(BC_NLDM_LIB_FILES):
  the flow repairs and times both. HOLD_SLACK_MARGIN = 25 ps: the flow repairs hold on its
  placement estimates with this margin, so that the extracted figure stays positive (flow-01).
- A square core at 30 % utilisation, placement density 0.40, cells two sites apart (pin access then
  takes 14 CPU seconds, not 70). Placement is neither timing- nor routability-driven, and there is
  no last-gasp repair and no repair after global routing: the timing is met with room to spare.
- The detailed router takes the access points that global routing computed (`-no_pin_access`),
  with OR_SEED = 1, the flow's only seed. The platform's fill and decap cells fill the rows after
  routing. No metal fill, no IR-drop analysis, no per-stage metric reports (SKIP_REPORT_METRICS):
  the figures come from report.tcl.
- NUM_CORES = 2.

The flow's `make lvs` fails as installed and is not used; nor is its KLayout DRC.

## Constraints (kilnpll_ctrl.sdc)

| what | how |
|---|---|
| REF (port clk), DIV (port div) | 4 ns and 1.6 ns (DIV at its fastest, 625 MHz); the DIV counter counts DIV's falling edge |
| derate | set_timing_derate -early 0.95 -late 1.05, cells and nets, clock and data |
| register bus, gain counter in | input delay 30 % of REF from REF's rising edge, driven by BUFx2 |
| outputs | output delay 40 % of REF, 5 fF each; RSTB's early rise (REF's falling edge) must settle 0.4 ns after REF falls |
| lockwin, rst_n | asynchronous, each into two flops: a 400 ps max delay (clock latency ignored) to the first flop, no hold check |
| DIV -> REF | the Gray bits: max delay of one DIV period (1.6 ns, clock latency ignored), no hold check |
| REF -> DIV | the synchronised reset into the DIV counter: the same bound, no hold check |
| rel_early | REF's falling edge: the path into it is timed as a half-cycle path, with no exception |

Hazard: `set_clock_groups -asynchronous` outranks `set_max_delay`, as false paths do; under it
OpenSTA reports the Gray paths as unconstrained. The SDC has no clock groups: the max delays and
the hold false paths above keep the two clocks apart. report.tcl counts the Gray endpoints timed
against the max delay at each corner, and run.py fails unless all ten are.

## Figures

    setup_slack_ns, hold_slack_ns      worst of slow and fast (rows slack_setup, slack_hold)
    setup_slack_slow_ns ... _fast_ns   each corner; hold_slack_slow_ns, hold_slack_fast_ns
    route_violations                   the detailed router's last count, equal to its DRC report's entries
    gray_slack_ns                      the Gray bits against their max delay, worst of both corners
    rel_early_slack_ns                 the half-cycle path into rel_early, worst of both corners
    die_width_um, die_height_um, die_area_um2, core_width_um, core_height_um, core_area_um2
    cells                              standard cells, the flow's buffers and clock tree included, tap and fill cells not
    fill_cells                         the fill and decap cells placed after routing
    tap_cells, cell_area_um2           the tap cells; the area of `cells`
    power_mw                           report_power's total at the fast corner (below)
    cpu_min                            CPU minutes of run.py and every child (getrusage)

Each corner is timed on 6_final.odb with propagated clocks and the derate. Parasitics: the flow's
OpenRCX extraction of the routed design (6_final.spef, the platform's rcx_patterns.rules, its one
RC set), read for both corners; run.py fails if a net with loads has none. Power: OpenSTA at the
fast corner (FF, 0.77 V), every input toggling 0.1 times a REF cycle with duty 0.5, the clocks at
their SDC rates (DIV at 625 MHz), activity propagated through the logic; no switching activity
from a simulation.

`layout.png`: 6_final.gds drawn by KLayout (the klayout module of $PYTHON_EXE, LayoutView) with
the platform's asap7.lyp, metal and via layers M1 to M7 only, on black.
