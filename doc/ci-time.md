# CI time

What one `signoff run signoff/kilnpll.toml` costs, measured on this machine (8 cores, ngspice 45, one
thread a run, BSIM-CMG through OSDI, `method=trap`). The plan (architecture.md, CI time) holds the
whole sign-off to 200 CPU minutes, with budgets per run of osc 6, loop 15, oscmm 4, model 3 and
pfdcp 2. Each bench prints its own `cpu_min` (python's getrusage of itself and every ngspice run it
started); the figures below are those prints. Runs that shared the cores read high: with 10-14
ngspice runs on 8 cores a time step costs up to 1.8 times what it costs on a quiet machine (osc-03).

## Per run, this landing

From the last whole `.ci/run` on a clean clone (commit e8a8e3b, 8 cores, 8 sign-off runs at a time,
with up to four single-bench runs of the fixes beside it), and, for the runs that failed there and were
mended after it, from a `signoff sim` of that bench and corner on the mended commit (marked *).

| bench | run | CPU minutes | budget |
|---|---|---|---|
| osc | tt -40 C / 125 C | 25.1 / 21.4 | 6 |
| osc | ss -40 C / 125 C | 25.1 / 21.8 | 6 |
| osc | ff -40 C / 125 C | 27.0 / 22.7 | 6 |
| osc | doubled wires: tt 25 C / ss 125 C / ff -40 C (band sweep only) | 11.0 / 10.0 / 20.0 | 6 |
| model | tt / tt doubled wires* | 7.6 / 5.4 | 3 |
| model | ss / ss doubled wires | 5.2 / 5.0 | 3 |
| model | ff* / ff doubled wires (failed in the pump's operating points, mended, not rerun) | 7.6 / - | 3 |
| pfdcp | tt / tt doubled wires | 6.3 / 6.1 | 2 |
| pfdcp | ss / ss doubled wires | 4.1 / 5.9 | 2 |
| pfdcp | ff / ff doubled wires (stopped by the bench's 10-minute time-out, now 30) | - (the rerun after the time-out and a mended operating point had not ended when this was written) | 2 |
| loop | tt (the `make` run at tt) | 25.7 | 15 |
| loop | ss* / ff | above 20 (ring runs and a 15.0-minute settling run; it then stopped at its open-loop check, mended since, not rerun) / 38.7 (ring runs 13.6 with stalls at 3 ps, settling 12.7, transistor 12.3; the model comparison's pump deck then failed, mended since) | 15 |
| all | 27 runs | about 330 | 185 (the budgets' sum); 200 the plan's whole |

Wall time of that `.ci/run`: 73.5 minutes (4,413 s; it ended red, with the failures listed above). On a 2-core machine the same 330 CPU minutes would take
about 165 minutes, past the 120 at which a landing's CI is stopped: this is the first thing the next
landing has to mend (signoff/pending: ci-time).

## Why the budget is not met

- The ring decks cost 4-9 ms a time step and stall ("timestep too small") at a largest step of 4 ps
  and above, so they run at 3 ps (2 ps below 0 C), 66-150 steps a ring cycle against the plan's 50
  (osc-02). A study of ngspice's options found none that runs them at 6-10 ps for less CPU (osc-05):
  the one set that runs at 6 ps (`chgtol=1e-16 trtol=1`) rejects a third of its points and costs 2-2.7
  times as much.
- With the step fixed, the cost follows the simulated time. The bias's NBV filter (design review F10,
  bias-11) brings the ring to its frequency 26 ns after EN at tt and 38.6 ns at ss -40 C (was about
  5-15 ns), so every ring run waits 30-42 ns before its first point; the band windows hold two periods
  of the slowest ring of the new converter (0.6 GHz at band 0, vco-08); the complementary VPRE buffer
  settles a tap change in 4.5 ns (was 2) and the supply step of the drift run in 12 ns.
- osc: the band sweep (96 points, about 250 ns of ring) is 50-60 % of a run, the drift run 15-20 %, the
  divider runs the rest. The doubled-wire runs make the band sweep only (no row holds the divider's, the
  counter's or the drift's figures there), 12.5 CPU minutes at tt.
- loop: the settling run holds 160-260 reference cycles (the loop's slow tail after BOOST and GEAR end,
  gear-kick on signoff/pending) at 10-20 ps steps set by the PFD's and pump's edges, 8-13 CPU minutes;
  the transistor run (whole loop, gain counter replaced by its clock load, ten cycles after a 28-38 ns
  start) 7-11.

What would meet it, not done: a ring deck that ngspice can step at 6-10 ps (the stall looks like the
OSDI devices restarting from a failed iterate, osc-05); a bias whose filtered start is shorter (a
smaller filter capacitor with a larger resistor keeps its noise); windows sized per corner from a first
coarse pass; the settling run stopped at lock by the bench (it stops on a lock monitor today, after
24 edges under 20 ps).

## ms per time step at tt (first landing's measurements, still the cost model)

| deck | devices | max step | ms per step |
|---|---|---|---|
| ring alone, 4+4-fin loads | 128 | 4 ps | 4.6 (3.4-6.1) |
| osc band sweep: bias, ring, doubler, output buffer | 154 | 2-3 ps | 4.5-5 quiet, 6.5-9 shared |
| divider alone (div and gcnt) | 250 | 3 ps | 3.3 (div), 10-17 with the counter on the ring |
| loop: every block on transistors | 511 (345 with the counter replaced) | 3 ps | 28.6 (with the counter) |
