# Loop 7: the two-run loop bench at the corners

Runs: `signoff sim signoff/kilnpll.toml loop --corner C` (benches/loop.py: ring runs, settling run,
transistor run, model comparison), N = 12, 6 GHz out. The tree had the first cut's divider (gain
counter inside `div`, no `gcnt` leaf), so the transistor runs carried the counter; no
`benches/blocks.py` and no `model/loop.py`, so every run stopped at the model comparison (exit 1)
after printing the other figures. 8 cores shared with 9-12 other ngspice runs throughout: each CPU
minute below is inflated by the load (the ring's step cost 5 ms alone, 10.8 ms here).

| corner | band | lock tap (error) | dc, T | start_phase_ps | lock_phase_ps | count_err | power_mw | settled after |
|---|---|---|---|---|---|---|---|---|
| tt | 25 | 3 (-3.06 %) | 145, 0 (saturated) | 248.7 | 16.0 | 0 | 0.699 | 219 cycles |
| ss | 30 | 4 (-0.45 %) | 95, 0 (saturated) | 249.7 | 16.0 | 0 | 0.547 | 142 cycles |
| ff | 16 | 3 (-0.27 %) | 197, 0 (saturated) | 245.9 | 5.5 | 0 | 0.931 | 33 cycles |

All from the settling run but count_err and power_mw (transistor run). Rows met at both corners:
lock_phase_ps <= 30, start_phase_ps >= 150, count_err = 0, power <= 12 mW, at all three corners.
model_err_pct: not run (no model, no blocks.py in this tree).

Settling (settling run, |phase error| at the PFD's pins): tt, released 3.06 % slow with 250 ps, BOOST
and GEAR held until LOCKWIN had held 8 edges (cycle 64); the error rose from 48 to 118 ps at that
gear shift (Icp falls ~3.8x, R doubles, and the error that fed C1 has to grow to match) and then fell
with a ~70-cycle time constant (about R*C1): under 30 ps from cycle ~160 (0.64 us), 12.7 ps at the
stop. ss: under 10 ps by cycle 7 under BOOST, gear shift at cycle 14, then up to 103 ps and down
with a ~110-cycle tail (R*C1 is 1.44x at kr = kc = 1.2): under 30 ps from cycle ~80. ff (Kvco
6.1 GHz/V, B + T = 7): from 246 ps through -27 ps at cycle 3, under 5 ps by cycle 5 under BOOST,
19 ps after the gear shift (cycle 11), under 1 ps from cycle 19. Both trims
sit at T = 0 (B + T = 10 and 15 against B = 16): design review F1, the pump's code range.

Transistor run (whole loop, 11 REF edges after a phase step placed by the bench's REF trigger):
tt step 153.6 ps, then 141.6, 119.3, 93.3, 68.3, 46.6, 29.4, 16.8, 8.9, 4.3, 2.2 ps, every
correction of the right sign (charge into C1 + C2 3.71 fC falling to 0.06 fC); ss step 151.7 ps,
down to 22.2 ps at edge 10; ff step 150.5 ps, 120.2, 80.4, 44.7, 18.4, 2.3, then -5.8 to -8.4 ps
(charge -0.27 to -0.35 fC: the right sign) and -3.5 ps at edge 10. Open loop before release:
2.99593 GHz (-0.136 %) at tt, 2.99707 GHz (-0.098 %) at ss, 2.99793 GHz (-0.069 %) at ff, against
the 1 % limit.

CPU minutes (getrusage of the bench and its ngspice runs):

| corner | ring runs | settling run | transistor run | bench run |
|---|---|---|---|---|
| tt | 2.12 (search 5,377 steps, band run 14,076) | 8.36 (87,322 steps, 243 cycles, 2.1 s a cycle) | 7.39 (19,860 steps, 22 ms a step, counter in) | 17.87 |
| ss | 1.97 | 5.03 (55,513 steps, 166 cycles) | 7.61 (19,860 steps) | 14.62 |
| ff | 4.49 (both runs stalled at 3 ps at the bias start, -40 C, and ran at 2 ps: 13,049 and 29,393 steps) | 1.41 (18,650 steps, 57 cycles) | 11.16 (stalled at 3 ps at 1.87 ns, node xbias.pg; 31,776 steps at 2 ps) | 17.06 |

Over the 15-minute budget at tt. What moves it: the gain counter leaves the transistor deck (it is
most of div's 248 devices, about a third of the deck), the machine's load (the same decks cost about
half unloaded), and the settling run's length, which is the loop's own tail after the gear shift
(R*C1 ~ 80 cycles) and cannot be cut without weakening the judged window. At ff the cost is the
bias's start at -40 C, which stalls trap at a 3 ps step (osc-01-corner-runs.md, bias-09): every
deck with the bias then runs at 2 ps throughout.

Tried for the ff stall (scratch transistor deck at ff to 5 ns, 3 ps limit): `.options trtol=1`
stalled at the same 1.865 ns; breakpoints every 2 ps from 1 to 4 ns (a guard PWL source) got past it
and stalled at 4.46 ns, after the guard ended, on the same node. Not pursued: the cold corners keep
the 2 ps rerun.

Not run: `make loop-full` (the whole loop on transistors for 40 cycles, ~45 CPU minutes at tt).
