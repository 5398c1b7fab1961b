# model bench: why ff costs more, and the ISF run's cold start

**Case.** The model bench cost 3.2 / 2.8 (tt, tt doubled wires), 2.9 / 2.9 (ss) and 4.6 / 3.6 (ff)
CPU minutes in the last CI (commit 9483755, doc/ci-time.md; budget 3 a run): 20.0 for the six runs,
against an aim of 18 that makes room for the benches still to come.

## Where ff's minutes go

Both ff points are at -40 C. Parts as the bench prints them (`cpu_min of ...`), from
model-bench-09's runs at be78d40 on a shared machine (tt from the same note), with the accepted time
steps of each ring deck from its log:

| part | tt | ff | ff doubled wires |
|---|---|---|---|
| tune (48 points) | 1.67 (16,340 at 3 ps) | 2.30 (24,463 at 2 ps, after a stall at 3 ps) | 1.60 (16,274 at 3 ps) |
| isf (two rings, 20 kicks) | 1.11 (5,101 at 4 ps) | 2.12 (10,084 at 2 ps, after stalls at 4 and 3 ps) | 1.27 (6,726 at 3 ps, after a stall at 4 ps) |
| additive (160 kicks) | 0.44 (10,139 at 3 ps) | 0.67 (15,206 at 2 ps, after a stall at 3 ps) | 0.42 (10,145 at 3 ps) |
| preset | 0.26 (100 ps) | 0.51 (7,276 at 50 ps, after a stall at 100 ps) | 0.53 (the same) |
| pump, bias_op, noise, model | 0.51 | 0.52 | 0.42 |
| all | 3.99 | 6.23 | 4.34 |

ff costs more because its ring decks run at 2 ps where the other points run at 3 or 4 ps: at the ff
point with the plain wire loads the tuning, ISF and output-path decks stall at 3 ps ("timestep
too small ... trouble with node nbv") and each is run again at 2 ps, 1.5 times the steps; the ISF
deck stalls at 4 ps at both ff points. The stalled starts themselves are a few CPU seconds each (the
ISF deck at 4 ps, ff doubled wires: 329 steps, 5.8 CPU s to its stall at 1.28 ns, "node vctrl"). The
preset run stalls at 100 ps at ss and ff (never at tt) and runs at 50 ps.

Why 3 ps stalls at ff: the stall is in the running ring, not in its start. The tuning deck at 3 ps
(tune0 of the ff point, to 4 ns, scratch runs of this round):

| change | stalled at |
|---|---|
| none | 1.16 ns (node nbv) |
| a breakpoint every 4 ps over 1.0-1.6 ns | 1.66 ns |
| a breakpoint every 2 ps over 1.0-1.6 ns | 2.38 ns |
| NBV behind 100 ohm and 1 pF (was 1 k and 0.1 pF) | 1.66 ns |
| gmin 1e-11 | 1.16 ns |
| trtol 1 | 1.16 ns |
| xmu 0.4 | 1.42 ns |

Every one stalls at node nbv once the ring runs; osc-08 met the same in the band run at ff -40 C
(node vctrl at 2.75 ns). Not mended: a deck that ngspice steps at 3 ps at ff -40 C is the ring's
step problem (osc-02, osc-05), and a change to the deck would move every corner's figures.

## Changed

- **The ISF run starts at 3 ps below 0 C** (isf.steps, STEPS_COLD): its 4 ps attempt stalled at both
  ff points in every recorded run (4 of 4). No figure moves: the run that completes is the same run
  at the same step. About 0.1 CPU minute a cold point.

## Runs

`signoff sim signoff/kilnpll.toml model --corner ff -j 1` at commit a0dad16 (both points, one after
the other), the machine shared with 6-9 other ngspice runs (load average 7.6-9):

| point | CPU min, model-bench-09 / this | stalls | every figure |
|---|---|---|---|
| ff | 6.23 / 5.71 | tune 3 ps, isf 4 and 3 ps, additive 3 ps, preset 100 ps / tune 3 ps, isf 3 ps, additive 3 ps, preset 100 ps | the same to the printed digits |
| ff doubled wires | 4.34 / 3.91 | isf 4 ps, preset 100 ps / preset 100 ps | the same to the printed digits |

Parts of this run, ff / ff doubled wires: tune 2.10 / 1.51, isf 1.89 / 1.23, additive 0.66 / 0.35,
preset 0.49 / 0.37, pump 0.20 / 0.13, model 0.16 / 0.16, the rest 0.13 / 0.11. The steps of every
completed deck are model-bench-09's (tune 24,463 and 16,274, isf 10,084 and 6,726, additive 15,206
and 10,145, preset 7,276), so the minutes' difference is the machine's load and the stalled ISF start.

## Not done

- The aim of 18 for the six runs is not reached by this change (about 0.2 of the 2.0 needed). What
  is left at ff is the 2 ps step (above). The phase-domain model itself (model/discrete.py) takes
  0.14-0.23 CPU minutes a run, about 1 of the 20: under cProfile its time is 52 % in
  BandRing.f (np.interp and np.clip on one value at a time) and 21 % in Filter.vctrl (the ff
  point's measured.json of model-bench-09: 100 releases, 107,463 advances of the discrete loop). That is the model's code; not touched.
- No tt or ss run (nothing there changed); no CI run.
