# CI time

What one `signoff run signoff/kilnpll.toml` costs, measured on this machine (8 cores, ngspice 45, one
thread a run, BSIM-CMG through OSDI, `method=trap`). The plan (architecture.md, CI time) holds the
whole sign-off to 200 CPU minutes, with budgets per run of osc 6, loop 15, oscmm 4, model 3 and
pfdcp 2. Each bench prints its own `cpu_min` (python's getrusage of itself and every ngspice run it
started); the figures below are those prints. Runs that shared the cores read high: with 10-14
ngspice runs on 8 cores a time step costs up to 1.8 times what it costs on a quiet machine (osc-03).

## Per run, this landing

From three whole `.ci/run`s on clean clones with an empty HOME (8 cores), each green (exit 0: pytest
697 passed, SIGNOFF OPEN, 33 of 40 spec items passed and the faults check 3 of 3, every other item on
signoff/pending), with the same figures in every row (the margin table and each row's range over its
points compared): e65c649 (21:11 to 21:45 on 2026-12-21; for its first 10 minutes up to three oscmm
runs of a study, oscmm-04, shared the machine), 9fe4faf (22:10 to 22:44) and 5f845fd, this landing's
last (23:04 to 23:42; nothing else on the machine in either). The code is the same in all three but for
comments, documents and, in 5f845fd, model/discrete.py's run and run_until sharing one event step (the
model's figures unchanged). The same run reads up to 25 % apart between them: each run's CPU depends on
which runs share the machine with it (memory and clock, not only the count of runs), so a budget is
judged on all three. The table gives e65c649's and 5f845fd's runs; 9fe4faf's read 171.4 in all (151.3
for the bench runs, 20.1 for the faults' reruns). The last landing's column is the CI run on 9483755.

| bench | run | CPU minutes (e65c649) | budget | CPU minutes (5f845fd) | the last landing's |
|---|---|---|---|---|---|
| osc | tt -40 C / 125 C | 8.5 / 7.9 | 6 | 10.0 / 9.3 | 14.7 / 13.9 |
| osc | ss -40 C / 125 C | 8.7 / 8.1 | 6 | 10.1 / 9.8 | 15.4 / 14.7 |
| osc | ff -40 C / 125 C | 10.2 / 8.6 | 6 | 11.3 / 10.2 | 14.9 / 14.2 |
| osc | doubled wires: tt 25 C / ss 125 C / ff -40 C (band run only) | 4.5 / 4.1 / 5.5 | 6 | 5.5 / 5.3 / 5.9 | 6.0 / 5.8 / 8.6 |
| oscmm | tt / ss / ff | 2.3 / 1.8 / 2.6 | 4 | 2.3 / 2.3 / 2.7 | new |
| oscmm | doubled wires: tt / ss / ff | 1.8 / 1.8 / 3.0 | 4 | 1.8 / 1.8 / 2.7 | new |
| model | tt / tt doubled wires | 3.0 / 2.7 | 3 | 2.7 / 2.8 | 3.2 / 2.8 |
| model | ss / ss doubled wires | 2.6 / 2.6 | 3 | 2.6 / 2.8 | 2.9 / 2.9 |
| model | ff / ff doubled wires | 4.1 / 3.1 | 3 | 4.5 / 3.3 | 4.6 / 3.6 |
| pfdcp | tt / tt doubled wires | 1.2 / 1.2 | 2 | 1.2 / 1.3 | 1.9 / 1.9 |
| pfdcp | ss / ss doubled wires | 1.2 / 1.6 | 2 | 1.2 / 1.6 | 1.6 / 2.1 |
| pfdcp | ff / ff doubled wires | 1.6 / 1.6 | 2 | 1.7 / 1.4 | 2.4 / 1.9 |
| loop | tt / ss / ff | 11.0 / 12.8 / 11.8 | 15 | 12.6 / 15.4 / 14.1 | 14.0 / 17.0 / 14.2 |
| logic | tt (no corners: the band maps inside, 50 cases) | 1.3 | logic + reset + flow 12 | 1.6 | new |
| reset | tt (no corners: 21 Icarus runs) | 0.2 | (the same 12) | 0.2 | new |
| faults | cp_up_switch_fins: pfdcp at tt / ss / ff, patched | 2.0 / 2.0 / 2.3 | the faults' reruns 20 | 2.6 / 2.4 / 3.2 | new |
| faults | lpf_c2_value: model at tt / ss / ff, patched | 2.7 / 2.5 / 4.4 | (the same 20) | 3.4 / 3.1 / 4.5 | new |
| faults | logic_trim_floor: logic, patched | 1.1 | (the same 20) | 1.4 | new |
| all | 32 bench runs and 7 fault reruns | **160.0** (142.9 + 17.1) | 200 (the plan's whole) | **182.5** (161.9 + 20.6) | 185.0 (24 runs, no faults) |

By bench (e65c649 / 5f845fd): osc 66.0 / 77.3 (nine runs), loop 35.6 / 42.1, model 18.1 / 18.6, oscmm
13.2 / 13.6, pfdcp 8.4 / 8.4, logic 1.3 / 1.6, reset 0.2 / 0.2; the faults' reruns 17.1 / 20.6 (pfdcp 6.3
/ 8.1, model 9.7 / 11.0, logic 1.1 / 1.4). The e65c649 run's parts follow. The loop's parts (ring runs, settling run,
transistor run): tt 0.5 / 6.0 / 4.4, ss 0.4 / 8.5 / 3.7, ff 0.8 / 5.3 / 5.7. The model bench's ff
run: tune 1.8, ISF 1.2, output path 0.4, preset 0.3 (its ring decks at 2 ps after a stall at 3 ps,
model-bench-10). The figures read lower than the notes' runs of the same decks, which shared the
cores with 6-10 other runs (up to 1.8 times, above).

Wall time: 34.0 minutes on e65c649 (the spec group 25.5 of them, the faults check 7.1), 34.1 on 9fe4faf
(24.7 and 7.7), 38.1 on 5f845fd (28.7 and 7.7). On a 2-core machine the largest, 182.5 CPU minutes, take
about 91 minutes and the install, netlists and pytest about 3 more: inside the 120 at which a landing's
CI is stopped, with about 25 to spare.

The sum is inside the 200 of the plan by 17-40 CPU minutes, which the flow (not built yet; within logic +
reset + flow's 12) and the layout fault's rerun still need. Per run, osc (6) is still missed by every
plain run (7.9-12.2), model at ff (3) by 3.5-4.5 and the loop at ss (15) by 15.4 in 5f845fd's run; the
faults' reruns (20) read 17.1-20.6; oscmm and pfdcp are inside their budgets.

## What this landing cut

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

What would meet them, not done: a ring deck that ngspice can step at 6-10 ps, or at 3 ps at -40 C.

## ms per time step at tt (first landing's measurements, still the cost model)

| deck | devices | max step | ms per step |
|---|---|---|---|
| ring alone, 4+4-fin loads | 128 | 4 ps | 4.6 (3.4-6.1) |
| osc band sweep: bias, ring, doubler, output buffer | 154 | 2-3 ps | 4.5-5 quiet, 6.5-9 shared |
| divider alone (div and gcnt) | 250 | 3 ps | 3.3 (div), 10-17 with the counter on the ring |
| loop: every block on transistors | 511 (345 with the counter replaced) | 3 ps | 28.6 (with the counter) |
