# CI time

What one `signoff run signoff/kilnpll.toml` costs, measured on this machine (8 cores, ngspice 45, one
thread a run, BSIM-CMG through OSDI, `method=trap`). The plan (architecture.md, CI time) holds the
whole sign-off to 200 CPU minutes, with budgets per run of osc 6, loop 15, oscmm 4, model 3 and
pfdcp 2. Each bench prints its own `cpu_min` (python's getrusage of itself and every ngspice run it
started); the figures below are those prints. Runs that shared the cores read high: with 10-14
ngspice runs on 8 cores a time step costs up to 1.8 times what it costs on a quiet machine (osc-03).

## Per run, this landing

From the whole `.ci/run` on a clean clone of commit 91bc3d6, the landing's benches (8 cores; the
sign-off's own runs at once, with the datasheet's five runs at tt and ss beside them for their first
25 minutes; it ended green, SIGNOFF OPEN with only signoff/pending's rows open). The run before it, on commit 8a3bced (one extra run beside it), gave 285 CPU minutes
and ended red on the model bench at ff (its pump-noise deck's operating point, mended since with
10 Gohm shunts).

| bench | run | CPU minutes | budget | the last landing's |
|---|---|---|---|---|
| osc | tt -40 C / 125 C | 21.4 / 18.4 | 6 | 25.1 / 21.4 |
| osc | ss -40 C / 125 C | 22.7 / 19.6 | 6 | 25.1 / 21.8 |
| osc | ff -40 C / 125 C | 21.7 / 19.1 | 6 | 27.0 / 22.7 |
| osc | doubled wires: tt 25 C / ss 125 C / ff -40 C (band run only) | 10.1 / 10.2 / 15.2 | 6 | 11.0 / 10.0 / 20.0 |
| model | tt / tt doubled wires | 4.9 / 4.3 | 3 | 7.6 / 5.4 |
| model | ss / ss doubled wires | 4.4 / 4.0 | 3 | 5.2 / 5.0 |
| model | ff / ff doubled wires | 6.9 / 4.9 | 3 | 7.6 / - |
| pfdcp | tt / tt doubled wires | 2.0 / 1.9 | 2 | 6.3 / 6.1 |
| pfdcp | ss / ss doubled wires | 2.0 / 2.5 | 2 | 4.1 / 5.9 |
| pfdcp | ff / ff doubled wires | 2.4 / 2.1 | 2 | - (time-out) |
| loop | tt / ss / ff | 18.6 / 23.9 / 19.0 | 15 | 25.7 / above 20 / 38.7 |
| all | 27 runs | **262** (285 in the run on 8a3bced) | 185 (the budgets' sum); 200 the plan's whole | about 330 |

The loop's parts (ring runs, settling run, transistor run): tt 2.7 / 10.3 / 5.5, ss 3.3 / 15.9 / 4.6,
ff 3.5 / 7.6 / 7.8. osc's band run: 10.0-10.8 CPU minutes at 125 C and with doubled wires warm,
14.8-15.4 at -40 C (2 ps steps), then 2.2-3.4 for the divider and counter runs and 4.5-5.7 for the
drift run.

Wall time of that `.ci/run`: 53.4 minutes (12:59 to 13:53; the run on 8a3bced: 55.4). On a 2-core
machine the same 262 CPU minutes take about 131 minutes, past the 120 at which a landing's CI is
stopped: the budget is still the first thing to mend (signoff/pending: ci-time).

## What this landing cut

- osc (osc-06): windows per tap (two periods of the slowest ring the point's band and tap reach at any
  corner, known.md), the start per corner (ring.START_AT), the first point measured again at the
  band run's end (ss 125 C's first windows had read 0.95 % slow at a 30 ns start), the gain counter
  in a run of its own: 158 CPU minutes for the nine runs against 184, at equal figures.
- model (model-bench-08): operating points by source stepping first (gmin stepping took 1,700-3,300
  iterations and failed), a moved tuning pick runs only its new band.
- pfdcp (pfdcp-04): ring runs from the bias's operating point (no 36-42 ns start), one operating point
  where there were two, a 3-cycle spur run; the static-phase grid made finer for accuracy.
- loop (loop-10): one ring run where the corner's recorded band holds, the transistor run released at
  10 ns from the settling run's bias and pump nodes, the settling run stopped once its 16 judged
  cycles are in, the ring runs' start and windows from ring.py.

## Why the budget is not met

- The ring decks cost 4-9 ms a time step and stall ("timestep too small") at a largest step of 4 ps
  and above, so they run at 3 ps (2 ps below 0 C), 66-150 steps a ring cycle against the plan's 50
  (osc-02). A study of ngspice's options found none that runs them at 6-10 ps for less CPU (osc-05).
- With the step fixed, the cost follows the simulated time: the bias's filtered NBV start (24-50 ns
  a ring run, bias-12), windows of two periods of the slowest ring any corner runs (0.72 GHz at ss,
  band 0, tap 0), a settle after each of 96 band changes, 4.5 ns after each tap change and 12 ns
  after each supply step of the drift run.
- loop: the settling run holds 200-340 reference cycles at 10-20 ps steps (the slow tail after BOOST
  and GEAR end, gear-kick on signoff/pending), 9-17 CPU minutes.

What would meet it, not done: a ring deck that ngspice can step at 6-10 ps (the stall looks like the
OSDI devices restarting from a failed iterate, osc-05); a bias whose filtered start is shorter; cold
runs at 3 ps; a settling run whose tail ends sooner (the gear kick).

## ms per time step at tt (first landing's measurements, still the cost model)

| deck | devices | max step | ms per step |
|---|---|---|---|
| ring alone, 4+4-fin loads | 128 | 4 ps | 4.6 (3.4-6.1) |
| osc band sweep: bias, ring, doubler, output buffer | 154 | 2-3 ps | 4.5-5 quiet, 6.5-9 shared |
| divider alone (div and gcnt) | 250 | 3 ps | 3.3 (div), 10-17 with the counter on the ring |
| loop: every block on transistors | 511 (345 with the counter replaced) | 3 ps | 28.6 (with the counter) |
