# rtl-01: the first kilnpll_ctrl, its lint, and the reset bench

What was built (branch rtl): `kilnpll_ctrl` and nine modules beside it (rtl/README.md lists them),
the Makefile target `rtl-lint`, tests/test_rtl.py, and the reset bench (tb/reset.py with its cocotb
test tb/reset_cocotb.py; bench `reset` in signoff/kilnpll.toml; cocotb 2.1.0 and the three HDL
tools in .ci/run).

Why: the calibration logic closed around the model; the review's rules R5, R7, R8, R10,
F8 and the rules in rtl/README.md, each built where that file says.

## Figures

- Lint (`make rtl-lint`, commit 2e6e279): Icarus 13 (`-g2012 -Wall`), Verilator 5.046
  (`--lint-only -Wall`) and Yosys 0.69 (`read_slang`, `synth -top kilnpll_ctrl`, `check -assert`)
  give no warning; no waiver. 5,270 generic cells, 538 of them flops (one on REF's falling edge,
  20 on DIV's), no latch. By module (`read_slang --keep-hierarchy`, 5,317 in all): kilnpll_seq
  1,823, kilnpll_log2 1,633, kilnpll_tap 1,222, kilnpll_trim 333, kilnpll_regs 211, the DIV
  counter, its flops and the Gray decoder 91, the reset and LOCKWIN flops 4. On the way: 5,708 on
  2657f5e; the tap's left side and step as wires (80 flops) gave 5,595, the log2 tables indexed
  by the step pair (two tables of 14 in place of two of 28) 5,270.
- Engines against model.corner (tests/test_rtl.py, 1,510 cases: 1,500 fixed-seed random counts
  over N = 8..12, half of them near the target, and 10 edges): lock tap, trim and saturation equal
  model.corner.lock_tap and trim_code on every case; the engines finish 23 cycles after start.
- Sequencer around a plain plant (tests/rtl/seq_tb.sv, Icarus): release 424 REF edges after the
  ENABLE write's edge, RSTB 2 ns before it, locked 67 after release; CAL_ALL releases at 1,956; a relock from a valid
  entry 21 edges after the RATIO write; BAND31_SLOW at 381, BAND0_FAST at 433, NO_LOCK after two
  releases of 200, LOL_REPEAT at the third loss of lock; band 0 with the target below tap 3 locks
  at tap 2.
- Yosys's generic netlist (rtl-lint's `write_verilog`, with Yosys's simcells.v) on the same plant
  gives the same events as the RTL in the cold start, CAL_ALL with a relock, band 0 below tap 3 and
  repeated loss of lock (tests/test_rtl.py): no difference between simulation and synthesis there.
- Bench reset, `signoff sim signoff/kilnpll.toml reset --corner tt` (no corner bears on it), commit
  2e6e279: unknown_outputs = 0 over 21 runs (20 seeds of random flop contents, 92 objects each, and
  the all-X start; 33 output bits each), row logic_reset met (the last CI had no figure: the bench
  was not built); cpu_min = 0.194 with the machine's load average at 8.3 on 8 cores (about 0.55 s of
  CPU a run; 0.247 on 2657f5e at a load of 9.7 and 0.258 on 2892b3e at 10.6, the same 21 runs).

- The logic bench (tb/logic.py of branch logic at 6de721e, run outside it with rtl/*.sv of 34a74c1,
  after the two area changes): failures = 0, cal_fail_cases = 2, 50 cases, cpu_min = 1.327 (load
  average 4-6 on 8 cores). The bench's own runs are in its notes (logic-bench-01..03).

## Design failures on the way

- doc/notes/rtl-02: the lock tap in exact integers (21,850 cells).
- doc/notes/rtl-03: lock declared before the gear kick was over (found by the logic bench's
  stand-in).
- doc/notes/rtl-04: the reset bench's first deposit into nets hid the reset.
- doc/notes/rtl-05: the release started the divider half a REF period late (found by the logic
  bench).

## Not done

- The logic bench (tb/logic.py) is another branch's; its figures are its own, the run above only
  checks the area changes against it.
- The flow (ORFS, slack and routing rows) was not run: the cell count above is Yosys's generic
  cells, not ASAP7's.
- log2 takes two shift-and-add steps a cycle (1,633 cells); one step a cycle would take about half
  the cells and 14 more cycles in the cold start. Not tried.
- A planted non-reset flop did not show in the reset bench: every output of kilnpll_seq is decoded
  from the state, and an X state falls to IDLE through the case's default, so a flop left out of
  the reset (tried: `trim`, `p_use`) gave known outputs. The bench counts what the outputs show, as
  the row asks; tests/test_reset.py checks it with an output forced to X instead.
