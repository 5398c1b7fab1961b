# CI time

What one `signoff run signoff/kilnpll.toml` costs, measured on this machine (8 cores, ngspice 45, one
thread a run, BSIM-CMG through OSDI, `method=trap`). The plan (architecture.md, CI time) holds the
whole sign-off to 200 CPU minutes, with budgets per run of osc 6, loop 15, oscmm 4, model 3 and
pfdcp 2. Each bench prints its own `cpu_min` (python's getrusage of itself and every ngspice run it
started); the figures below are those prints. Runs that shared the cores read high: with 10-14
ngspice runs on 8 cores a time step costs up to 1.8 times what it costs on a quiet machine (osc-03).

## Per run, this landing

From one whole `.ci/run` on a clean clone of 6e9616e with an empty HOME (8 cores, nothing else on the
machine; 07:30 to 07:59 on 2026-12-22), green (exit 0: pytest 782 passed, SIGNOFF PASS, 40 of 40 spec
items passed and the faults check 4 of 4). This landing made every device of vco_stage and tapbuf 4x and
vco_v2i 32x (doc/notes/vco-11, oscmm-05); the table gives its figures beside the last landing's CI on
9c7f644.

| bench | run | CPU minutes (6e9616e) | budget | CPU minutes (9c7f644) |
|---|---|---|---|---|
| osc | tt -40 C / 125 C | 8.3 / 6.4 | 6 | 5.5 / 4.8 |
| osc | ss -40 C / 125 C | 8.2 / 9.2 | 6 | 5.2 / 5.5 |
| osc | ff -40 C / 125 C | 13.5 / 9.8 | 6 | 6.3 / 5.4 |
| osc | doubled wires: tt 25 C / ss 125 C / ff -40 C (band run only) | 3.6 / 3.4 / 9.8 | 6 | 2.8 / 3.0 / 3.2 |
| oscmm | tt / ss / ff | 2.1 / 1.9 / 2.8 | 4 | 1.3 / 1.2 / 1.8 |
| oscmm | doubled wires: tt / ss / ff | 2.0 / 1.9 / 2.0 | 4 | 1.3 / 1.3 / 1.9 |
| model | tt / tt doubled wires | 2.3 / 2.1 | 3 | 1.8 / 1.7 |
| model | ss / ss doubled wires | 1.9 / 1.7 | 3 | 1.6 / 1.6 |
| model | ff / ff doubled wires | 3.0 / 3.2 | 3 | 3.2 / 2.1 |
| pfdcp | tt / tt doubled wires | 1.3 / 1.0 | 2 | 0.8 / 0.9 |
| pfdcp | ss / ss doubled wires | 1.2 / 1.0 | 2 | 0.9 / 1.2 |
| pfdcp | ff / ff doubled wires | 1.2 / 1.2 | 2 | 1.1 / 1.0 |
| loop | tt / ss / ff | 6.8 / 6.4 / 7.7 | 15 | 6.9 / 8.2 / 7.1 |
| logic | no corners (the band maps inside, 50 cases) | 0.7 | logic + reset + flow 12 | 0.7 |
| reset | no corners (21 Icarus runs) | 0.1 | (the same 12) | 0.1 |
| flow | no corners (the stock OpenROAD flow, routed; NUM_CORES 2) | 15.3 | (the same 12) | 16.6 |
| faults | cp_up_switch_fins: pfdcp at tt / ss / ff, patched | 1.7 / 1.6 / 1.7 | the faults' reruns 20 | 1.1 / 1.1 / 1.6 |
| faults | lpf_c2_value: model at tt / ss / ff, patched | 2.6 / 2.0 / 2.7 | (the same 20) | 1.7 / 1.5 / 2.8 |
| faults | logic_trim_floor: logic, patched | 0.6 | (the same 20) | 0.6 |
| faults | flow_router_end_iter: flow, patched | 8.1 | (the same 20) | 8.7 |
| all | 33 bench runs and 8 fault reruns | **163.7** (142.7 + 21.0) | 200 (the plan's whole) | **127.1** (108.0 + 19.1) |

By bench (6e9616e): osc 72.2 (nine runs), loop 20.9, flow 15.3, model 14.1, oscmm 12.6, pfdcp 6.8, logic
0.7, reset 0.1; the faults' reruns 21.0 (pfdcp 4.9, model 7.3, logic 0.6, flow 8.1). The whole `.ci/run`
took 162.4 CPU minutes of user time and 2.6 of system time (`time`), pytest and the netlists included.

Where the 36.6 more went: osc 30.4 of it. The 4x ring's band runs stall where the first cut's did not:
at ff -40 C and ff with doubled wires the band run stalled at 2.5 ps and at 2 ps and ran a third time at
1 ps; ff 125 C's drift run did the same; tt -40 C's band run and tt 125 C's drift run reran at 2 ps once;
ss -40 C's eight-tap operating point failed and fell back to one deck a tap (ring.bias_taps). A stalled
run's CPU is spent before its rerun starts, so ff -40 C's 13.5 is about three band runs. oscmm and the
model bench's runs on the ring read 20-60 % higher with the ring's larger capacitances at the same step.

Wall time: 28.7 minutes on 8 cores (the spec group 22.5 of them, the faults check 5.2). On a 2-core
machine this run's 164 CPU minutes take about 82 minutes and the install, netlists and pytest about 3
more: inside the 120 at which a landing's CI is stopped. The last landing's two CIs and the three before
them read the same code up to 25 % apart (the machine, not the code, sets the figure); at 1.25x this
run's analog benches the sum would be about 198.

Per run, on this run: every plain osc run (6.4-13.5 against 6), osc's doubled-wire ff run (9.8), model
at ff with doubled wires (3.2 against 3) and the flow (15.3 against logic, reset and flow's 12) are over
their budgets.

## What this landing changed in the runs' steps

- The cold steps of the model bench's kvco, isf and additive runs and of pfdcp: 2 ps, then 1.5 ps after
  a stall; the blocks' preset steps 100, 50, 40, 30, 10 ps; ring.STEPS_SOURCES_COLD 2.5, 2, 1 ps (ff
  -40 C stalled at 2.5, 2 and 1.5 ps on the 4x ring); the ring starts at 5 ns in the loop's transistor
  run (loop-14).
- Not tried: a ring deck that steps past the 4x ring's stalls (the larger bank capacitors' plates
  floating in off bands, loop-14, are the first suspect at ff -40 C).

## What the landing before cut (9c7f644)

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
