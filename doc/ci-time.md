# CI time

What one `signoff run signoff/kilnpll.toml` costs, measured on this machine (8 cores, ngspice 45, one
thread a run, BSIM-CMG through OSDI, `method=trap`). The plan (architecture.md, CI time) holds the
whole sign-off to 200 CPU minutes, with budgets per run of osc 6, loop 15, oscmm 4, model 3 and
pfdcp 2. Each bench prints its own `cpu_min` (python's getrusage of itself and every ngspice run it
started); the figures below are those prints. Runs that shared the cores read high: with 10-14
ngspice runs on 8 cores a time step costs up to 1.8 times what it costs on a quiet machine (osc-03).

## Per run, this landing

From two whole `.ci/run`s on clean clones with an empty HOME (8 cores, nothing else on the machine):
9c7f644 (03:21 to 03:46 on 2026-12-22) and 7a9e5f6 (04:15 to 04:40; the same code but for documents,
pending's words and a docstring), each green (exit 0: pytest 758 passed, SIGNOFF OPEN, 36 of 40 spec
items passed and the faults check 4 of 4, every other item on signoff/pending). Their figures are those of
the three CIs of the last landing in every row that they share (the margin table, doc/margins.md, is the
same to the last digit in both). The analog benches' code is the same as 5f845fd's, yet every run read 35-55 %
less CPU than in that landing's CIs: the machine, not the code, sets the figure (the same run read up to 25
% apart between the last landing's three CIs), so a budget is judged on the highest reading the project
has. The table gives this landing's two runs beside 5f845fd's (the highest of the last landing's three).

| bench | run | CPU minutes (9c7f644) | CPU minutes (7a9e5f6) | budget | CPU minutes (5f845fd) |
|---|---|---|---|---|---|
| osc | tt -40 C / 125 C | 5.5 / 4.8 | 5.1 / 4.8 | 6 | 10.0 / 9.3 |
| osc | ss -40 C / 125 C | 5.2 / 5.5 | 5.1 / 5.0 | 6 | 10.1 / 9.8 |
| osc | ff -40 C / 125 C | 6.3 / 5.4 | 6.0 / 5.1 | 6 | 11.3 / 10.2 |
| osc | doubled wires: tt 25 C / ss 125 C / ff -40 C (band run only) | 2.8 / 3.0 / 3.2 | 2.8 / 2.4 / 3.6 | 6 | 5.5 / 5.3 / 5.9 |
| oscmm | tt / ss / ff | 1.3 / 1.2 / 1.8 | 1.2 / 1.4 / 1.8 | 4 | 2.3 / 2.3 / 2.7 |
| oscmm | doubled wires: tt / ss / ff | 1.3 / 1.3 / 1.9 | 1.3 / 1.2 / 1.8 | 4 | 1.8 / 1.8 / 2.7 |
| model | tt / tt doubled wires | 1.8 / 1.7 | 1.6 / 1.5 | 3 | 2.7 / 2.8 |
| model | ss / ss doubled wires | 1.6 / 1.6 | 1.5 / 1.4 | 3 | 2.6 / 2.8 |
| model | ff / ff doubled wires | 3.2 / 2.1 | 2.6 / 1.9 | 3 | 4.5 / 3.3 |
| pfdcp | tt / tt doubled wires | 0.8 / 0.9 | 0.9 / 0.8 | 2 | 1.2 / 1.3 |
| pfdcp | ss / ss doubled wires | 0.9 / 1.2 | 0.8 / 1.0 | 2 | 1.2 / 1.6 |
| pfdcp | ff / ff doubled wires | 1.1 / 1.0 | 1.1 / 0.9 | 2 | 1.7 / 1.4 |
| loop | tt / ss / ff | 6.9 / 8.2 / 7.1 | 6.7 / 8.5 / 7.8 | 15 | 12.6 / 15.4 / 14.1 |
| logic | no corners (the band maps inside, 50 cases) | 0.7 | 0.8 | logic + reset + flow 12 | 1.6 |
| reset | no corners (21 Icarus runs) | 0.1 | 0.1 | (the same 12) | 0.2 |
| flow | no corners (the stock OpenROAD flow, routed; NUM_CORES 2) | 16.6 | 17.3 | (the same 12) | new |
| faults | cp_up_switch_fins: pfdcp at tt / ss / ff, patched | 1.1 / 1.1 / 1.6 | 1.2 / 1.2 / 1.3 | the faults' reruns 20 | 2.6 / 2.4 / 3.2 |
| faults | lpf_c2_value: model at tt / ss / ff, patched | 1.7 / 1.5 / 2.8 | 1.6 / 1.4 / 2.5 | (the same 20) | 3.4 / 3.1 / 4.5 |
| faults | logic_trim_floor: logic, patched | 0.6 | 0.6 | (the same 20) | 1.4 |
| faults | flow_router_end_iter: flow, patched | 8.7 | 8.4 | (the same 20) | new |
| all | 33 bench runs and 8 fault reruns | **127.1** (108.0 + 19.1) | **124.0** (105.7 + 18.3) | 200 (the plan's whole) | **182.5** (161.9 + 20.6), without the flow |

By bench (9c7f644): osc 41.8 (nine runs), loop 22.2, flow 16.6, model 11.9, oscmm 8.7, pfdcp 6.0, logic
0.7, reset 0.1; the faults' reruns 19.1 (pfdcp 3.8, model 6.0, logic 0.6, flow 8.7). The whole `.ci/run`
took 126.1 CPU minutes of user time and 2.5 of system time (`time`), pytest and the netlists included.

The flow's own runs read 14.1-17.5 CPU minutes on this machine while it was designed (flow-01, flow-02),
the patched flow 8.5-9.5. With the flow at its highest and the rest at the last landing's highest
readings (182.5), the sum would be about 209: over the 200, which is why the layout fault stops the
router after one pass (a whole flow again took 14.7) and why ci-time stays on signoff/pending (below).

Wall time: 25.0 minutes on 8 cores on 9c7f644 (the spec group 18.4 of them, the faults check 5.6), 24.5
on 7a9e5f6 (18.5 and 5.4; 122.7 CPU minutes of user time and 2.5 of system time for the whole `.ci/run`). On a 2-core
machine this run's 127 CPU minutes take about 64 minutes and the install, netlists and pytest about 3
more; at the last landing's highest readings with the flow, about 105 in all: inside the 120 at which a
landing's CI is stopped.

Per run, on this run: osc's ff -40 C (6.3 against 6), model at ff (3.2 against 3) and the flow (16.6
against logic, reset and flow's 12) are over their budgets; on the last landing's readings every plain osc
run, model at ff and the loop at ss were over too.

## What the last landing cut

- osc (osc-09): the drift run holds the bias by its operating point at the other temperature and each
  supply (ring.bias_taps, swept from the corner's supply): no filtered NBV start, 1.5 ns after a supply
  step; every drift point within 0.12 % of the run with the bias on transistors, the worst where that
  run had not re-settled. Runs below 0 C step at 2.5 ps (2 ps after a stall; ff -40 C's band run stalls
  at 10.9 ns and runs at 2 ps as before): 66.0 CPU minutes against 108.1.
- loop (loop-12): the settling run's lock monitor reads the edges' own error (comparators before the
  XOR, two 8 ns poles), so at ss it stops once settled (337 cycles, was its 400-cycle end); the
  transistor run ends 0.5 ns after its last cycle: 35.6 against 45.2. lock_phase_ps is now judged
  about 4 cycles after the edges are under 20 ps (19.2 ps at tt, was 12.9 on the same falling tail).
- model (model-bench-10): the ISF run starts at 3 ps below 0 C (its 4 ps start stalled in every run).
- The earlier landings' cuts (osc-07, model-bench-09, loop-11) stand; their notes hold the figures.
- Tried and not kept: the ff settling run at 20 ps (stalled at 256 ns), the ff transistor run at 3 ps
  (stalls in the bias's start), the transistor run released at 4 ns (model_err_pct moves by up to 1.7
  points at ss) (loop-12); 3 ps cold band runs, the divider runs' windows (osc-09).

## Why the per-run budgets are not met

- The ring decks cost 4-9 ms a time step and stall ("timestep too small") at a largest step of 4 ps
  and above warm and 3 ps cold, so they run at 3 ps (2.5 ps below 0 C, 2 ps after a stall), 66-150
  steps a ring cycle against the plan's 50 (osc-02, osc-09). A study of ngspice's options found none
  that runs them at 6-10 ps for less CPU (osc-05). Every step is taken at the limit with 3.3 Newton
  iterations each, and 91 % of the time is device evaluation. At -40 C the stall comes in the running
  ring (ff at 2.75 ns, tt at 208 ns), not at its start.
- With the step fixed, the cost follows the simulated time: windows of two periods of the slowest
  ring any corner runs (0.72 GHz at ss, band 0, tap 0; 172 ns of the band run's 231), a 0.5 ns settle
  after each of 96 band changes; the divider and counter runs (1.8-3.2) are what the divider's restart
  takes at each ratio.

- The flow: 11-12 of its 14-17.5 CPU minutes are the detailed router's first two passes, each of which
  reroutes every net of the logic (about 7,000 cells after the flow's buffers, 4-5 CPU minutes a pass);
  the router goes on to a second only when the first leaves violations, and on this netlist every
  setting tried left 1,000-1,170 (flow-02, design review L2).

What would meet them, not done: a ring deck that ngspice can step at 6-10 ps, or at 3 ps at -40 C; for
the flow, fewer cells in the logic (each of its 538 flops is ASAP7's one resettable flop, with an
inverter and a tie cell beside it).

## ms per time step at tt (first landing's measurements, still the cost model)

| deck | devices | max step | ms per step |
|---|---|---|---|
| ring alone, 4+4-fin loads | 128 | 4 ps | 4.6 (3.4-6.1) |
| osc band sweep: bias, ring, doubler, output buffer | 154 | 2-3 ps | 4.5-5 quiet, 6.5-9 shared |
| divider alone (div and gcnt) | 250 | 3 ps | 3.3 (div), 10-17 with the counter on the ring |
| loop: every block on transistors | 511 (345 with the counter replaced) | 3 ps | 28.6 (with the counter) |
