# pfdcp: where ff's CPU goes

**Case.** pfdcp cost 1.9 / 1.9 (tt, tt doubled wires), 1.6 / 2.1 (ss) and 2.4 / 1.9 (ff) CPU minutes in
the last CI (commit 9483755, doc/ci-time.md; budget 2 a run): 11.7 for the six runs against an aim
of 11. The bench printed only its whole CPU; it now prints it by part as well (`# cpu minutes by
part: ring runs, pump currents, static phase, spur`), a comment line that no figure reads.

## Runs

`signoff sim signoff/kilnpll.toml pfdcp --corner ff -j 1` at commit a0dad16 (both points, one after
the other; the bench runs two ngspice at once in its static phase), the machine shared with six to
eight other ngspice runs. The decks are the CI's (this branch changes only the print), so the figures
are the CI's: static_phase_err_ps 5.455 and 4.474 (doubled wires), ref_spur_dbc -74.47 and -73.41.

| part | ff | ff doubled wires |
|---|---|---|
| ring runs | 1.06 | 0.47 |
| pump currents (.op) | 0.02 | 0.02 |
| static phase (two decks at once) | 1.22 | 1.22 |
| spur | 0.18 | 0.27 |
| cpu_min | 2.54 | 2.05 |

Ring decks, accepted steps and ngspice's analysis time:

| deck | ff | ff doubled wires |
|---|---|---|
| ring_ends (bands 16 and 31) | 2,082 at 3.3 ps, 11.2 s | 2,082 at 3.3 ps, 6.9 s |
| ring_search0 (bands 21, 22) | 3,021 at 2 ps after a stall at 3.3 ps, 15.3 s | 1,840 at 3.3 ps, 6.1 s |
| ring_kvco21_0 | 4,902 at 2 ps after a stall at 3.3 ps, 23.1 s | 2,982 at 3.3 ps, 15.0 s |

The static decks took 6,704 and 6,728 steps (36.7 and 37.0 s) at ff, as at tt in pfdcp-04 (6,700-6,750
on the 2 ps grid over the pulses): the pump part's steps are tt's.

## Why ff costs more

Its ring runs. At ff (-40 C, plain wire loads) two of the three ring decks stall at 3.3 ps, the cold
runs' first step (every one stalled at 5 ps, pfdcp-04), and run again at 2 ps: 1.6 times the steps, and
the stalled attempts cost about 12 CPU s (the part's 64 s less the completed runs' 50 s and the
bias's operating point). With doubled wires none stalls. The model bench's ring decks stall the same
way at ff and not with doubled wires (model-bench-10, in the running ring); no option tried there
mends it. The stalled attempts' logs are overwritten by the reruns, so their node and time were not
read here.

## Not changed, and why

- Starting every cold ring run at 2 ps would save ff's stalled attempts (about 0.2 CPU minutes) but
  cost the doubled-wire point 1.5 times its ring steps (about 0.25) and ff's ring_ends 0.1: no gain.
  The two points differ only in cw and cspine, and a step chosen by wire load would be a guess.
- The static phase (1.22 of each run) is pfdcp-04's: four transients a deck on the 2 ps grid that its
  0.04 ps accuracy needs.
- Not met: the six runs at 11 (CI 11.7). No tt or ss run in this round; no CI run.
