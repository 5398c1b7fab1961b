# CI time

What one `signoff run signoff/kilnpll.toml` costs, measured on this machine (8 cores, ngspice 45, one
thread a run, BSIM-CMG through OSDI, `method=trap`). The plan (architecture.md, CI time) holds the
whole sign-off to 200 CPU minutes, with budgets per run of osc 6, loop 15, oscmm 4, model 3 and
pfdcp 2. Each bench prints its own `cpu_min` (python's getrusage of itself and every ngspice run it
started); the figures below are those prints. Runs that shared the cores read high: with 10-14
ngspice runs on 8 cores a time step costs up to 1.8 times what it costs on a quiet machine (osc-03).

## Per run, this landing

Two whole `.ci/run`s on clean clones with an empty HOME (8 cores, nothing else on the machine), both
green (exit 0: pytest 849 passed, SIGNOFF PASS, 40 of 40 spec items passed and the faults check 4 of 4):
on 0519a0e (07:19 to 07:47 on 2026-12-23) and on the tip, 98cad71 (07:50 to 08:15), which differs from
it in documents and in how doc/datasheet.py builds the same strings. This landing changes documents and
the datasheet's text only; each run's margin table (doc/margins.py on its spec/values.csv) is the same
figure for figure as the CI run on 67c738b's. The table gives both beside the landing before's two.

| bench | run | CPU minutes (98cad71; 0519a0e) | budget | CPU minutes (69cbcd5; 67c738b) |
|---|---|---|---|---|
| osc | tt -40 C / 125 C | 8.4 / 7.6; 9.4 / 8.5 | 6 | 10.4 / 9.6; 8.4 / 7.8 |
| osc | ss -40 C / 125 C | 4.8 / 9.2; 5.5 / 10.1 | 6 | 6.0 / 11.4; 4.9 / 9.5 |
| osc | ff -40 C / 125 C | 10.3 / 10.3; 11.4 / 11.4 | 6 | 12.5 / 12.6; 10.7 / 10.6 |
| osc | doubled wires: tt 25 C / ss 125 C / ff -40 C (band run only) | 2.6 / 2.4 / 7.6; 2.9 / 2.7 / 8.5 | 6 | 3.0 / 2.9 / 9.4; 2.5 / 2.3 / 8.1 |
| oscmm | tt / ss / ff | 1.6 / 1.6 / 2.3; 1.8 / 1.7 / 2.5 | 4 | 2.1 / 1.9 / 2.8; 1.7 / 1.6 / 2.3 |
| oscmm | doubled wires: tt / ss / ff | 1.6 / 1.6 / 1.7; 1.9 / 1.8 / 2.0 | 4 | 1.9 / 1.9 / 2.1; 1.6 / 1.8 / 2.0 |
| model | tt / tt doubled wires | 2.2 / 1.8; 2.4 / 2.3 | 3 | 2.6 / 2.4; 2.3 / 2.0 |
| model | ss / ss doubled wires | 1.7 / 1.5; 2.0 / 1.8 | 3 | 2.1 / 2.0; 1.7 / 1.7 |
| model | ff / ff doubled wires | 3.5 / 2.6; 4.1 / 3.2 | 3 | 4.5 / 3.3; 3.7 / 2.7 |
| pfdcp | tt / tt doubled wires | 1.1 / 1.0; 1.3 / 1.1 | 2 | 1.3 / 1.4; 1.4 / 1.1 |
| pfdcp | ss / ss doubled wires | 1.0 / 1.2; 1.2 / 1.2 | 2 | 1.3 / 1.5; 1.2 / 1.2 |
| pfdcp | ff / ff doubled wires | 1.1 / 1.1; 1.2 / 1.2 | 2 | 1.4 / 1.4; 1.2 / 1.1 |
| loop | tt / ss / ff | 6.2 / 5.9 / 6.6; 7.0 / 6.5 / 7.3 | 15 | 7.8 / 7.6 / 8.7; 6.6 / 6.3 / 7.0 |
| logic | no corners (the band maps inside, 50 cases) | 0.5; 0.6 | logic + reset + flow 12 | 0.7; 0.6 |
| reset | no corners (21 Icarus runs) | 0.1; 0.1 | (the same 12) | 0.1; 0.1 |
| flow | no corners (the stock OpenROAD flow, routed; NUM_CORES 2) | 13.5; 14.8 | (the same 12) | 15.9; 13.5 |
| faults | cp_up_switch_fins: pfdcp at tt / ss / ff, patched | 1.8 / 1.3 / 1.3; 1.8 / 1.3 / 1.4 | the faults' reruns 20 | 1.9 / 1.4 / 1.4; 1.7 / 1.3 / 1.4 |
| faults | lpf_c2_value: model at tt / ss / ff, patched | 2.2 / 1.8 / 3.2; 2.2 / 1.8 / 3.4 | (the same 20) | 2.4 / 1.8 / 3.7; 2.2 / 1.7 / 4.4 |
| faults | logic_trim_floor: logic, patched | 0.5; 0.5 | (the same 20) | 0.5; 0.5 |
| faults | flow_router_end_iter: flow, patched | 6.9; 7.5 | (the same 20) | 7.7; 8.2 |
| all | 33 bench runs and 8 fault reruns | **145.1** (126.0 + 19.1); **161.2** (141.3 + 19.9) | 200 (the plan's whole) | **177.5** (156.7 + 20.8); **152.5** (131.1 + 21.4) |

By bench (98cad71; 0519a0e): osc 63.1; 70.4 (nine runs), loop 18.8; 20.9, model 13.2; 15.7, flow
13.5; 14.8, oscmm 10.5; 11.7, pfdcp 6.4; 7.2, logic 0.5; 0.6, reset 0.1; 0.1, the faults' reruns 19.1;
19.9. `time` over the whole `.ci/run`: 143.9 and 159.8 CPU minutes of user time, 2.2 and 2.5 of system
time, pytest and the netlists included.

Wall time: 25.6 minutes (98cad71; spec group 19.8, faults 5.0) and 28.3 (0519a0e; spec group 22.3,
faults 5.2) on 8 cores. The four runs of the same analog code over these two landings read 145.1 to
177.5 (22 % apart: the machine, not the code); on a 2-core machine 178 CPU minutes take about 89
minutes and the install, netlists and pytest about 3 more: inside the 120 at which a landing's CI is
stopped. At 1.1x the highest of the four, the sum would be about 195, near the 200.

Per run: every plain osc run but ss -40 C (7.6-10.3 and 8.5-11.4 in this landing's runs, 7.8-12.6 in
the landing before's, against 6), osc's doubled-wire ff run (7.6-9.4), the model bench at ff (3.5-4.5
against 3: its cold ring runs stall at 2 and 1.5 ps and run at 1 ps with vco_v2i's rvt input, model-05)
and the flow (13.5-15.9 against logic, reset and flow's 12) are over their budgets.

## What the landing before changed in the runs' steps (69cbcd5)

- A third cold step, 1 ps, for the model bench's kvco, isf and additive runs, the loop bench's ring
  runs and pfdcp's (ff -40 C's tune run stalled at 2 and 1.5 ps with vco_v2i's rvt input); the recorded
  search picks and the loop's guessed bands on the new converter (a stale pick costs a search run).
- The settling run goes on in 4-cycle steps after its monitor's stop until its last 16 errors lie
  within 2 ps (loop-15): at tt 182 cycles after release, ss 270, ff 101.
- A deck whose operating point fails by every stepping runs once more from a ramped start's .nodeset
  (spicerun), and pfd_pulse from 0 V: neither acted at the sign-off's corners in either run.

## What the landing before that changed (6e9616e)

- The cold steps of the model bench's kvco, isf and additive runs and of pfdcp: 2 ps, then 1.5 ps after
  a stall; the blocks' preset steps 100, 50, 40, 30, 10 ps; ring.STEPS_SOURCES_COLD 2.5, 2, 1 ps (ff
  -40 C stalled at 2.5, 2 and 1.5 ps on the 4x ring); the ring starts at 5 ns in the loop's transistor
  run (loop-14).

## What an earlier landing cut (9c7f644)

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
