# osc: a shorter settle after a band change, tried and not kept

Case: with the bias by its operating point (osc-07) the band run simulates 231 ns, 48 ns of it the
0.5 ns settle after each of 96 band changes. The model bench's ring runs (benches/kvco.py), which
also drive VCTRL and NBV from sources, settle 0.3 ns after a band change.

Runs: osc's band run alone (`osc.bands`, scratch harness on the built netlists, commit eeceadc with
ring.SETTLE changed), every band at taps 0, 3, 7, against the same code's band run at 0.5 ns (osc-07's
runs at tt 125 C and ss 125 C). 8 cores at load 4-8.

| settle after a band change | corner | ring: rms / worst against 0.5 ns | rows |
|---|---|---|---|
| 0.3 ns everywhere | tt 125 C | 0.027 % / -0.203 % (band 16, tap 0: 15 -> 16, every bit flips) | fout, overlap, search margin within 0.05 % |
| 0.3 ns, 1.5 ns where bit 4 flips | tt 125 C | 0.017 % / -0.085 % (band 24, tap 0) | as above; CPU 5.2 min (band run) |
| 0.3 ns, 1.5 ns where bit 4 flips | ss 125 C | 0.026 % / -0.134 % (band 2, tap 0); output up to -0.177 % (band 4, tap 0) | fout_min unchanged, Kvco/f +0.2 % |

The 0.5 ns runs agree with the bias-in-the-run deck to 0.010 % rms at ss 125 C. At ss the slow bands
at tap 0 (a 0.74-0.9 GHz ring, 1.1-1.35 ns a period) have not settled 0.3 ns after a change: the
settle follows the ring's period, not a fixed time. A settle sized to the period of the slowest ring
the point can reach would save about 10 ns of the 231 (about 0.25 CPU minutes a run): not kept.
SETTLE stays 0.5 ns.

## Two more studies of the band run's cost (same harness, commit b3b3515)

- `.options reltol=3e-3` (the default is 1e-3) at tt 125 C: 260,588 Newton iterations for 77,590
  points, 3.36 a step, as at the default (3.29 in the 2 ps run at tt -40 C: 381,631 for 116,008). The
  steps are all taken at the 3 ps limit (none rejected), and the iterations a step do not follow
  reltol: no gain. Not kept. The same option at tt -40 C and a 3 ps step stalled.
- 3 ps at -40 C without the bias: tt -40 C stalled (as ff -40 C in osc-07). At ff -40 C the stall
  comes at 2.75 ns, "trouble with node vctrl", with the ring running rail to rail since 1.5 ns (a
  rerun to 2.74 ns with every node saved): in a running ring, not at its start, and with no
  stimulus edge near it (the first band change is at 8 ns). Its cause is not found.
