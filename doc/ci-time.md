# CI time

What one `signoff run signoff/kilnpll.toml` costs, measured on this machine (8 cores, ngspice 45, one
thread a run, BSIM-CMG through OSDI, `method=trap`). The plan (architecture.md, CI time) holds the
whole sign-off to 200 CPU minutes, with budgets per run of osc 6, loop 15, oscmm 4, model 3 and
pfdcp 2. Each bench prints its own `cpu_min` (python's getrusage of itself and every ngspice run it
started); the figures below are those prints. Runs that shared the cores read high: with 10-14
ngspice runs on 8 cores a time step costs up to 1.8 times what it costs on a quiet machine (osc-03).

## Per run, this landing

From the whole `.ci/run` on a clean clone of commit 9483755 with an empty HOME (8 cores, the sign-off's
own runs only, eight at a time as signoff hands out the cores; nothing else ran on the machine). It
ended green (exit 0): pytest 550 passed, SIGNOFF OPEN, 30 of 40 spec items passed and every other on
signoff/pending. The run before it, on commit b3b3515 (the same decks: the commits between them move
the model and loop benches' common ring-deck lines into one function and change documents), gave
196.5 CPU minutes with two or three scratch band runs beside it for 11 of its 36 minutes, and the
same figure in every row. The last landing's column is the CI run on commit 91bc3d6.

| bench | run | CPU minutes | budget | the last landing's |
|---|---|---|---|---|
| osc | tt -40 C / 125 C | 14.7 / 13.9 | 6 | 21.4 / 18.4 |
| osc | ss -40 C / 125 C | 15.4 / 14.7 | 6 | 22.7 / 19.6 |
| osc | ff -40 C / 125 C | 14.9 / 14.2 | 6 | 21.7 / 19.1 |
| osc | doubled wires: tt 25 C / ss 125 C / ff -40 C (band run only) | 6.0 / 5.8 / 8.6 | 6 | 10.1 / 10.2 / 15.2 |
| model | tt / tt doubled wires | 3.2 / 2.8 | 3 | 4.9 / 4.3 |
| model | ss / ss doubled wires | 2.9 / 2.9 | 3 | 4.4 / 4.0 |
| model | ff / ff doubled wires | 4.6 / 3.6 | 3 | 6.9 / 4.9 |
| pfdcp | tt / tt doubled wires | 1.9 / 1.9 | 2 | 2.0 / 1.9 |
| pfdcp | ss / ss doubled wires | 1.6 / 2.1 | 2 | 2.0 / 2.5 |
| pfdcp | ff / ff doubled wires | 2.4 / 1.9 | 2 | 2.4 / 2.1 |
| loop | tt / ss / ff | 14.0 / 17.0 / 14.2 | 15 | 18.6 / 23.9 / 19.0 |
| all | 24 runs | **185.0** (196.5 on b3b3515, shared) | 185 (the budgets' sum for every bench of the plan); 200 the plan's whole | 262 |

By bench: osc 108.1 (nine runs), loop 45.2, model 20.0, pfdcp 11.7. osc's band run: 5.8-6.4 CPU
minutes warm (77,590 points at 3 ps) and 8.4-9.2 at -40 C (116,008 at 2 ps); the divider, counter and
drift runs 6.0-8.7 more (the drift run at -40 C, for the 125 C points, steps at 2 ps). The loop's
parts (ring runs, settling run, transistor run): tt 0.5 / 8.0 / 5.3, ss 0.5 / 11.8 / 4.6, ff 0.9 /
5.8 / 7.4; the settling run held 252, 399 and 105 reference cycles.

Wall time of that `.ci/run`: 33.7 minutes (18:29 to 19:03; the sign-off's spec group 33.0 of them; the
run on b3b3515: 35.9). On a 2-core machine the same 185 CPU minutes take about 93 minutes and the
install, netlists and pytest about 2 more: inside the 120 at which a landing's CI is stopped, with
about 25 to spare.

The sum is inside the 200 of the plan, by 15 CPU minutes (3.5 in the shared run on b3b3515). The
per-run budgets of osc (6), the loop (15, missed at ss), model's at ff (3) and pfdcp's at ff (2) are not met; their
measured figures and the reasons are below. The benches that the plan still adds (oscmm's six runs
at 4, logic, reset and flow at 12 together, the faults' reruns at 20) do not fit in what is left:
they need further cuts in osc and the loop, which the sections below name.

## What this landing cut

- osc (osc-07): the band run holds the bias cell by its operating point (ring.bias_taps: eight bias
  cells at the eight taps in one operating point, each loading a vco_v2i), VCTRL and NBV from bench
  sources through C2 and CF, the ring, doubler and output buffer into the spine on transistors: no 64
  bias devices in each step, no 24-50 ns wait for NBV's filtered start, tap changes settled in 1 ns.
  Every band within 0.09 % of the old deck's (rms 0.010-0.020 %), every row as before. The drift run
  keeps the bias cell on transistors (known.md). 113.7 CPU minutes for the nine runs, against 158.
- model (model-bench-09): no search run at the sign-off's recorded points (the tuning run confirms the
  recorded picks by the search's rule, and a record that does not hold brings the search run back),
  output-path kicks two a ring cycle, ISF kicks 2.5 cycles apart: 21.3 against 29.4.
- loop (loop-11): ring runs with VCTRL and NBV from the bias's operating point (0.4-1.1 CPU minutes,
  were 2.7-3.5); the settling run at a 40 ps step limit with div_ph's step guard, which shortens the
  step ahead of each DIV edge; ff's settling run at 10 ps from its start: 48.8 against 61.5.
- Tried and not kept: a 0.3 ns band settle without the bias (osc-08: slow bands at ss read up to
  0.13 % off); the drift run from presets by .ic (osc-07: the ring still settled with a 3 ns time
  constant, and a 20 ns wait saves 10-25 ns of the drift run); 3 ps below 0 C without the bias (osc-07,
  and at tt -40 C in osc-08's study: stalled); reltol = 3e-3 in the band run (osc-08's study: 3.36
  Newton iterations a step, as at the default).

## Why the per-run budgets are not met

- The ring decks cost 4-9 ms a time step and stall ("timestep too small") at a largest step of 4 ps
  and above, so they run at 3 ps (2 ps below 0 C), 66-150 steps a ring cycle against the plan's 50
  (osc-02). A study of ngspice's options found none that runs them at 6-10 ps for less CPU (osc-05).
  Every step is taken at the limit (no step is rejected) with 3.3 Newton iterations each, and 91 % of
  the time is device evaluation (the band run's log at tt -40 C). At ff -40 C the stall at 3 ps comes
  in the running ring (2.75 ns, "trouble with node vctrl"), not at its start.
- With the step fixed, the cost follows the simulated time: windows of two periods of the slowest
  ring any corner runs (0.72 GHz at ss, band 0, tap 0; 172 ns of the band run's 231), a 0.5 ns settle
  after each of 96 band changes, and in the drift run the bias's filtered start (24-50 ns), 4.5 ns after
  each tap change and 12 ns after each supply step.
- loop: the settling run holds 105-399 reference cycles at up to 40 ps a step; at ss its lock monitor
  reads above the edges' own error and never counts, so the run goes to its 400-cycle end (loop-11).

What would meet them, not done: a ring deck that ngspice can step at 6-10 ps; cold runs at 3 ps; a
settling run whose tail ends sooner (the gear kick, signoff/pending: gear-kick) and a lock monitor that
reads the edges' error.

## ms per time step at tt (first landing's measurements, still the cost model)

| deck | devices | max step | ms per step |
|---|---|---|---|
| ring alone, 4+4-fin loads | 128 | 4 ps | 4.6 (3.4-6.1) |
| osc band sweep: bias, ring, doubler, output buffer | 154 | 2-3 ps | 4.5-5 quiet, 6.5-9 shared |
| divider alone (div and gcnt) | 250 | 3 ps | 3.3 (div), 10-17 with the counter on the ring |
| loop: every block on transistors | 511 (345 with the counter replaced) | 3 ps | 28.6 (with the counter) |
