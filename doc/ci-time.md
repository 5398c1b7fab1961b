# CI time

What one `signoff run signoff/kilnpll.toml` costs, measured on this machine (8 cores, ngspice 45,
one thread a run, BSIM-CMG through OSDI, `method=trap`). ms per time step is ngspice's own "Total
analysis time" over its "Accepted timepoints", from the logs that `rusage all` leaves; runs that
shared the cores with others say how many ran at once, since a loaded core stretches every step.

## ms per time step at tt

| deck | devices | max step | time points | ms per step | conditions |
|---|---|---|---|---|---|
| ring alone: `spice/vco.spice`, 4+4-fin loads, VCTRL stepped through 8 taps (scratch runs, 32 bands) | 128 | 4 ps | 6,000-12,800 | 4.6 (3.4-6.1) | up to 8 runs on 8 cores |
| osc band sweep: bias, ring, doubler, output buffer, 128 (band, tap) points | 154 | 2 ps | 194,804 | 6.5 (6.3-7.2 over the 9 points) | 9 to 11 runs on 8 cores |
| osc divider run: the same with the divider and its gain counter, N = 8..12 | 402 | 3 ps | 28,000-63,000 | 18-20 at the slowest point (0.8-1.6 GHz ring), 21-28 at the fastest (3.6-6.8 GHz) | 9 to 11 runs on 8 cores |
| loop: every block on transistors, 40 reference cycles | 511 | 3 ps | 63,191 | 28.6 | 11 runs on 8 cores |

The step costs follow the device count: the divider (248 transistors, most of them the static gain
counter) roughly triples the ring's cost, and the whole loop costs about the same per step as the
divider run. Matrix loading (the BSIM-CMG evaluations) takes about 90 % of the analysis time.

## This landing

| bench | runs | wall time of one run | note |
|---|---|---|---|
| osc | 9 (tt, ss, ff at -40 and 125 C, and each with doubled wires) | 45-55 min (tt 125 C: band sweep 21 min, divider at the slowest point 14 min, at the fastest 13 min) | band sweep, then the divider at the slowest and at the fastest point |
| loop | 3 (tt, ss, ff) | 44 min at tt (search 6, tuning 3, open-loop probe 4, closed loop 30) | band search, tuning of the chosen band, open-loop probe, the closed loop |

CI (`bash .ci/run` on a clean clone, empty HOME, 8 cores): 92 minutes for the first clean-clone
run of this landing, with up to three other runs sharing the cores; pytest and the netlists take
under a minute of it. The nine osc runs fill the eight cores first, and the three loop runs start
as they finish, so the loop sets the tail. The plan of the architecture is 60 minutes on 8 cores, each heavy
run under 10 CPU minutes; this landing is over both, and `ci-time` stands in `signoff/pending`.

The whole transistor loop takes over 30 minutes a corner (44 minutes at tt, with the cores shared). As the specification
allows for such a loop, the typical run is kept as it is for this landing; the two-run scheme
(settling with a behavioural ring and divider fitted to `osc` at that corner, then ten reference
cycles on transistors started in lock) comes with the corners, and stands in `signoff/pending`
(`loop-two-run`).

## Plan for the corners

- osc: the two divider runs cost more than the band sweep; they will run the divider alone on a
  CK from a tap buffer driven at the measured slowest and fastest frequencies (the divider's cost
  without the ring's), and the gain-counter check moves into the same run.
- loop: the two-run scheme above. The settling run on behavioural blocks took 1 to 6 minutes at tt
  (`doc/notes/loop-01` to `loop-03`); ten reference cycles on transistors are a quarter of today's
  run.
- The benches of the model, oscmm and pfdcp come with their own measured costs into this table;
  oscmm's 20 seeds are short runs at one point each.
