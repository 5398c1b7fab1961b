# osc: one run costs 17-21 CPU minutes, not the 6 of the plan

Case: osc runs 9 times in the sign-off and must cost at most 6 CPU minutes a run. The first
landing's bench cost 45-55 minutes a run (128 band points at a 2 ps step, the divider and its
counter on the ring at two points).

## What was changed (benches/osc.py, benches/ring.py)

| change | saving |
|---|---|
| taps 0, 3, 7 only (96 points, not 128); overlap steps between tap-3 frequencies; Kvco/f over the tap-4 frequency interpolated between taps 3 and 7 | a quarter of the points |
| each window two periods of the slowest ring the band can reach at any corner (0.70 GHz at band 0 to 2.4 GHz at band 31; was 2.2 periods of 0.6 GHz and at least 1.5 ns) | about a fifth of the windows |
| the bias's start-up waited for by temperature: 9 ns at 25 C and above, 22 ns below 0 C (was 35 ns); measured 5.5 ns at tt 25 C and 15 ns at tt -40 C; a point whose VCTRL is not at its tap fails the run | 26 ns a warm run |
| largest step 3 ps, 2 ps below 0 C and on a stall (was 2 ps, 1 ps on a stall); the plan's 50 steps a ring cycle stalls (osc-02) | a third of the steps, warm |
| the band sweep one run a tap, so that a stall repeats one tap, not the sweep | a stall costs a third |
| the divider on its own: CK from a tap buffer driven by a bench source at the slowest and fastest ring frequency of the band runs, no ring or bias in the deck | the ring's 154 devices out of both divider runs |
| the idle gain counter (166 devices) replaced by its clock input's load in the slow divider run; the counter read in the fast run, after two windows of 4.0 and 3.1 ns (were 12 ns) | the counter out of the longest divider run |
| each ratio held 1 ns + (11 + N) CK cycles (was 1 ns + (10 + 1.5 N)) | a sixth of the divider runs |

## Runs (signoff sim, one thread each; 10-14 ngspice runs shared the 8 cores)

CPU minutes, from the bench's own `cpu_min` and its `# cpu after run ...` lines:

| run | bands | divider (slow, fast) | drift | cpu_min | code |
|---|---|---|---|---|---|
| tt, 125 C | 8.0 (one run, 79,844 steps at 3 ps) | 4.5 | 5.0 (at -40 C: 3 ps stalled, rerun at 2 ps) | 17.5 | first version, one band run |
| tt, -40 C | 15.2 (taps 3 and 7 stalled at 3 ps, rerun at 2 ps) | 3.7 | 2.1 (at 125 C, 3 ps) | 21.0 | before cold runs started at 2 ps |
| ss, 125 C | 7.9 (3 ps) | 4.6 | 2.8 (at -40 C, 2 ps) | 15.3 | one run a tap, cold at 2 ps |
| ff, -40 C | 13.6 (2 ps) | 2.8 | 2.0 (at 125 C, 3 ps) | 18.5 | the same |
| ss, 125 C, doubled wires | 6.8 | 4.7 | failed: VCTRL moved 3.2 mV after tap 7 to 0 | - | the same; fixed by a 4 ns settle where the tap falls |
| ss, 125 C, doubled wires | 6.5 | 3.8 | 2.0 (at -40 C, 2 ps) | 12.2 | the fix; 2 runs shared the cores with about 8 others |
| tt, 25 C, doubled wires | 6.9 | 2.9 | not run (inner temperature) | 9.7 | the same |

Figures of these runs (rows: range_low <= 4, range_high >= 6, band_overlap >= 25, divider_follows
= 0, search_margin >= 0, gain_count <= 1, drift_margin >= 0):

| run | fout_min_ghz | fout_max_ghz | overlap_min_pct | kvco_min_per_v | search_margin_pct | div_err | gain_count_err | drift_margin_pct |
|---|---|---|---|---|---|---|---|---|
| tt, 125 C | 2.206 | 9.176 | 404.4 | 1.063 | 8.42 | 0 | 0 | +11.10 |
| tt, -40 C | 2.237 | 10.840 | 549.8 | 1.451 | 16.45 | 0 | 0 | **-1.31** |
| ss, 125 C | 1.553 | 7.112 | 238.8 | 0.913 | 4.41 | 0 | 1 | +3.35 |
| ff, -40 C | 3.223 | 13.688 | 875.9 | 1.555 | 20.04 | 0 | 0 | +2.70 |
| ss, 125 C, doubled wires | 1.539 | 6.667 | 287.0 | 0.913 | 5.42 | 0 | 0 | +3.61 |
| tt, 25 C, doubled wires | 2.196 | 9.400 | 562.7 | 1.259 | 13.41 | 0 | 1 | not measured (25 C) |

ngspice's "Total analysis time" over accepted steps gave 4.95 ms a step for the ring deck when the
machine was quiet and 9 ms with 11-14 runs on 8 cores; the divider with its counter 10-17 ms, the
divider alone 3.3 ms. CPU minutes therefore move with the machine's load by up to 1.8x.

## Cause

With the step held at 2-3 ps by the stalls, the cost follows the simulated time: about 250 ns of
ring for the band sweep (96 windows of 0.83-2.86 ns, 95 bank changes of 0.5 ns, two start-ups), 60-80
ns of ring for the drift run and 130-200 ns of divider. At 333-500 steps a nanosecond and 5-9 ms a step
that is 15-20 minutes.

## Not met; what would meet it

6 CPU minutes a run is not met. The one change that reaches it is a larger step: at the plan's
50 steps a ring cycle (4 to 20 ps) the same simulated time costs a third to a fifth. That needs the
cause of the stalls (osc-02) found; it is numerical, and it is the same in trap and gear. Without
it, the sign-off's 9 osc runs cost about 120-150 CPU minutes alone (10-15 a warm run, 18-21 a cold
one, where every step is 2 ps).
