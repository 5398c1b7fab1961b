# oscmm: the alternate period on the 4x ring, by corner and by group; the tap buffers' loads

The ring stages and tap buffers at 4x their first cut's fins and current (72d76f6, design review
G3), vco_v2i at 32x (d8cea97). The alternate period meets the 3.5 ps target at every corner with
plain and doubled wires: worst of 20 seeds 2.48-2.94 ps against 5.65-6.40 ps on the first cut
(oscmm-01), so the sizing route stands and the duty trim is not built.

## By corner

`signoff sim signoff/kilnpll.toml oscmm --corner C -j 1..2`, benches of bbc0b9f (2 ps steps,
oscmm-07; the edge count of oscmm-06), on d8cea97's cells (tt's run read the same netlists before
that commit landed, with 8c8c6f8's RECORDED; ss and ff with 480e1a0's). Every seed within -0.58 to
+0.06 % of 2.0 GHz at its first VCTRL: no run again. The band is RECORDED's pick, confirmed on the
tune run at every point.

| point | run | band | VCTRL, Kvco at 2.0 GHz | worst (seed) | mean / sigma | rms rise / fall | nominal ring | cpu_min |
|---|---|---|---|---|---|---|---|---|
| tt 25 C | b-oscmm-tt3 | 18 | 0.34022 V, 4.171 GHz/V | 2.649 ps (18) | 1.249 / 0.597 ps | 1.007 / 1.194 ps | +0.010 / +0.008 ps | 2.28 |
| tt, doubled wires | b-oscmm-tt3 | 18 | 0.34326 V, 4.143 | 2.628 (18) | 1.355 / 0.581 | 1.067 / 1.280 | +0.009 / -0.022 | 2.20 |
| ss 125 C | b-oscmm-ss4 | 24 | 0.36008 V, 2.977 | 2.928 (18) | 1.540 / 0.685 | 1.196 / 1.449 | +0.006 / -0.027 | 2.35 |
| ss, doubled wires | b-oscmm-ss4 | 25 | 0.32201 V, 2.723 | 2.943 (9) | 1.714 / 0.702 | 1.299 / 1.611 | +0.003 / -0.024 | 2.70 |
| ff -40 C | b-oscmm-ff2 | 5 | 0.35121 V, 6.052 | 2.543 (18) | 1.113 / 0.571 | 0.927 / 1.065 | +0.135 / +0.043 | 3.41 |
| ff, doubled wires | b-oscmm-ff2 | 5 | 0.35280 V, 6.023 | 2.482 (18) | 1.149 / 0.568 | 0.938 / 1.106 | -0.021 / +0.019 | 2.47 |

Against the first cut (oscmm-01) the rms falls to 0.47-0.60 of its value (tt 2.06 / 2.30 -> 1.01 /
1.19 ps; the most left at ss with doubled wires), about the sigma / 2 that G3 planned; the worst
falls to 0.44-0.47. The margin to 3.5 ps is 0.56-1.02 ps, to the 4 ps row 1.06-1.52 ps. The ff plain
point's nominal reads +0.135 ps (+0.021 in b-oscmm-ff on the 20x converter); there the tune run and
seven seeds stalled at 2 ps and ran at 1.5 ps.

On 72d76f6's 20x converter (runs b-oscmm-tt2 at 3 ps, b-oscmm-ss3 at 2 ps, b-oscmm-ff at 2 ps): tt
2.663 / 2.632 ps, ss 2.935 / 2.963, ff 2.575 / 2.562 (plain / doubled wires), worst seed 18 in all
six; 1.39-2.83 CPU minutes a run.

Every seed's signed rise / fall error (ps; seed 0 the nominal ring), runs of the first table:

| seed | tt | tt w2 | ss | ss w2 | ff | ff w2 |
|---|---|---|---|---|---|---|
| 0 | +0.01 / +0.01 | +0.01 / -0.02 | +0.01 / -0.03 | +0.00 / -0.02 | +0.14 / +0.04 | -0.02 / +0.02 |
| 1 | -1.29 / +0.02 | -1.63 / +0.13 | -1.99 / +0.46 | -2.56 / +0.60 | -0.90 / -0.22 | -1.06 / -0.16 |
| 2 | +1.35 / +0.86 | +1.38 / +1.03 | +1.43 / +1.23 | +1.44 / +1.49 | +1.28 / +0.63 | +1.31 / +0.74 |
| 3 | -1.49 / +0.06 | -1.44 / +0.14 | -1.69 / +0.30 | -1.50 / +0.39 | -1.39 / -0.16 | -1.39 / -0.05 |
| 4 | -0.66 / +1.00 | -0.87 / +1.20 | -0.84 / +1.26 | -1.04 / +1.48 | -0.67 / +0.82 | -0.83 / +0.85 |
| 5 | -1.21 / -0.90 | -1.35 / -0.91 | -1.69 / -1.00 | -1.86 / -1.05 | -0.88 / -0.85 | -0.99 / -0.85 |
| 6 | -0.72 / +0.75 | -0.74 / +0.99 | -0.63 / +1.04 | -0.74 / +1.40 | -0.79 / +0.55 | -0.80 / +0.65 |
| 7 | -1.93 / -1.19 | -1.91 / -1.32 | -2.12 / -1.35 | -2.04 / -1.62 | -1.84 / -1.03 | -1.85 / -1.17 |
| 8 | +0.05 / -0.12 | +0.06 / -0.20 | +0.07 / -0.13 | +0.06 / -0.19 | +0.03 / -0.11 | +0.03 / -0.16 |
| 9 | +1.40 / -1.96 | +1.48 / -2.16 | +1.56 / -2.64 | +1.77 / -2.94 | +1.28 / -1.53 | +1.30 / -1.67 |
| 10 | -0.71 / -0.05 | -0.92 / -0.10 | -1.11 / +0.05 | -1.44 / -0.04 | -0.45 / -0.04 | -0.55 / -0.06 |
| 11 | +0.78 / -0.64 | +0.73 / -0.73 | +0.78 / -0.86 | +0.73 / -0.99 | +0.70 / -0.51 | +0.74 / -0.60 |
| 12 | -0.59 / -0.86 | -0.64 / -1.08 | -0.84 / -1.14 | -0.80 / -1.40 | -0.69 / -0.86 | -0.40 / -0.74 |
| 13 | +0.28 / +1.02 | +0.50 / +1.06 | +0.76 / +1.06 | +0.99 / +1.13 | +0.08 / +0.96 | +0.15 / +1.04 |
| 14 | +0.30 / +1.37 | +0.28 / +1.47 | +0.27 / +1.65 | +0.21 / +1.86 | +0.38 / +1.18 | +0.35 / +1.25 |
| 15 | +1.26 / -2.09 | +1.30 / -2.19 | +1.36 / -2.57 | +1.58 / -2.75 | +1.15 / -1.90 | +1.08 / -1.98 |
| 16 | +0.85 / +0.80 | +0.79 / +0.97 | +0.81 / +1.07 | +0.73 / +1.34 | +0.77 / +0.62 | +0.78 / +0.67 |
| 17 | +0.89 / -0.23 | +1.00 / -0.19 | +1.26 / -0.24 | +1.40 / -0.18 | +0.62 / -0.25 | +0.75 / -0.18 |
| 18 | -0.92 / -2.65 | -0.84 / -2.63 | -1.03 / -2.93 | -0.87 / -2.93 | -0.88 / -2.54 | -0.94 / -2.48 |
| 19 | -0.61 / -1.80 | -0.52 / -1.93 | -0.53 / -2.05 | -0.41 / -2.32 | -0.74 / -1.72 | -0.65 / -1.80 |
| 20 | -0.71 / -0.86 | -0.89 / -0.82 | -0.51 / -1.11 | -0.55 / -1.24 | -1.01 / -0.56 | -0.77 / -0.70 |

## kvco.RECORDED

Record runs (scratch script on kvco's and oscmm's functions, not kept; the bench's header and
netlists written as signoff writes them): ring.bias_taps, one search run (kvco.run at tap 3 over
SEARCH_BANDS, oscmm.search's windows), pick_band for 2.0 and 3.0 GHz, then one run at tap 3 of each
pick and the band above, held by confirm with no move at every point. Runs b-rec on 72d76f6's
cells, b-rec2 on d8cea97's (the table as committed in 480e1a0); 0.43-0.73 CPU minutes a point.

| point | tap-3 GHz at bands 8, 14, 20, 26, 31 (d8cea97) | picks 2.0 / 3.0 GHz | first cut's picks |
|---|---|---|---|
| tt | 1.4313, 1.7252, 2.1183, 2.7981, 3.8478 | 18 / 27 | 19 / 27 |
| tt, doubled wires | 1.4258, 1.7141, 2.1038, 2.7692, 3.7790 | 18 / 27 | 19 / 28 |
| ss | 1.0108, 1.2374, 1.5532, 2.1264, 3.0655 | 24 / 30 | 25 / 31 |
| ss, doubled wires | 1.0073, 1.2295, 1.5433, 2.1049, 3.0102 | 25 / 30 | 26 / 31 |
| ff | 2.1082, 2.4838, 2.9629, 3.7329, 4.8085 | 5 / 20 | 6 / 20 |
| ff, doubled wires | 2.0992, 2.4667, 2.9418, 3.6943, 4.7276 | 5 / 20 | 7 / 21 |

The 20x converter's runs gave the same picks, every frequency within 0.08 %. The fixed wires (cw
not scaled) weigh a quarter as much on the 4x ring: doubling them moves band 31 by -1.8 % (tt)
against -6.2 % on the first cut. At ff -40 C the search run stalled at 3 and 2 ps (node nbv,
1.4-1.8 ns) and ran at 1.5 ps; oscmm's search now takes the cold steps (8c8c6f8).

## By group (tt and ss, 20x converter, 3 ps steps)

Each seed again with the offsets of one group kept and every other device's at 0, the same draws
(scratch script on oscmm.seeds_at with mismatched_ring filtered; runs b-grp/tt-*, b-grp/ss-*, on
5ae46cf's netlists with 880b852's benches, 3 ps with 2 ps on a stall, so each figure carries up to
0.56 ps of oscmm-07's error on a seed):

| offsets in | tt rms rise / fall | tt worst (seed) | ss rms rise / fall | ss worst (seed) | first cut, tt rms (oscmm-02) | cpu_min tt / ss |
|---|---|---|---|---|---|---|
| the four vco_stage | 0.731 / 0.609 ps | 1.60 (18) | 0.910 / 0.635 | 1.76 (3) | 1.70 / 1.20 | 4.13 / 2.34 |
| the eight tap buffers | 0.675 / 0.636 | 1.59 (18) | 0.582 / 0.576 | 1.70 (18) | 1.22 / 1.08 | 4.21 / 2.56 |
| doubler and output buffer | 0.546 / 0.578 | 1.77 (1) | 0.620 / 0.697 | 1.79 (1) | 0.44 / 0.49 | 3.08 / 2.30 |

Shares of the summed variance, rise / fall: tt stages 41 / 33 %, tap buffers 35 / 36 %, doubler and
output buffer 23 / 30 %; ss 53 / 33, 22 / 27, 25 / 40 %. Seed 18's falls: -1.60 (stages) - 1.59 (tap
buffers) + 0.42 (doubler, output buffer) = -2.77 ps against the whole run's -2.66 at tt. The stages
and the tap buffers fell to 0.43-0.59 of their first-cut rms at tt; the doubler and output buffer, not
scaled and with the same draws, rose by 18-24 % at tt and now carry a quarter to 40 % of the variance
(4-8 % on the first cut, oscmm-02). Why they rose was not run; the tap buffers' output stage now
drives them with 32 + 32 fins where the first cut had 8 + 8.

## The tap buffers' loads (pending row tapbuf-load)

The used taps' loads, measured as the charge of a rising edge through a 0 V source (a current
meter into 1 fF) on the nominal ring at 2.0 GHz (tt, band 18, VCTRL 0.34049 V, 1 ps step, 12 cycles;
scratch deck of oscmm.seed_deck, run b-taps/tt): IP 0.5946 fF, IN 0.5946, QP 0.5933, QN 0.5938 fF,
each a doubler input with its 0.15 fF wire, so 0.445 fF of gate. CK drives the divider's clock input,
1.0 fF in the benches (ring.DIV_CK_LOAD). The dummies drove 0.35 fF and a wire (0.50 fF).

The same nominal ring with the three dummies' loads changed (runs b-taps/tt, 0.90 and 1.80 CPU
minutes):

| dummies' loads | ring | ring nodes' spacing off T/8 | duty IP / IN / QP / QN (high less T/2) | alternate period rise / fall | dummy D4P's delay |
|---|---|---|---|---|---|
| 0.35 fF + wire (as on 72d76f6) | 1.99625 GHz | <= 0.0013 ps | -0.923 / -0.938 / -0.767 / -0.773 ps | +0.003 / -0.003 ps | 6.319 ps |
| D2 1.0 fF + wire, D4P, D4N 0.445 fF + wire (as committed, with no wire on D2) | 1.99626 | <= 0.0007 | -0.937 / -0.920 / -0.769 / -0.772 | +0.001 / -0.002 | 6.384 |
| wire only | 1.99625 | <= 0.0014 | -0.919 / -0.938 / -0.772 / -0.772 | +0.000 / -0.001 | 6.070 |
| 3 fF + wire | 1.99623 | <= 0.0018 | -0.922 / -0.935 / -0.764 / -0.776 | +0.008 / -0.005 | 7.704 |

A dummy's own delay moves with its load (0.55 ps a fF) and goes nowhere; the ring nodes' crossings
and the I and Q taps' duties do not follow the dummies' loads beyond the reading's scatter (0.002 ps
and 0.02 ps): the tap buffer's two inverters isolate the ring node from the output load. All eight
ring nodes' duties read -4.497..-4.499 ps (the VDD/2 crossing sits off the nodes' midpoint, alike on
every node), and CK's tap reads 6.635 ps against D2's 6.313, which no figure of the doubler sees.

spice/vco.spice now loads the dummies as the used taps (5ae46cf): D4P and D4N 0.445 fF x kc and a
wire (a doubler input), D2 1.0 fF x kc (the divider's clock input, as CK in the benches), with its
comment. oscmm at tt before and after, the same draws (b-oscmm-tt on 8c8c6f8, b-oscmm-tt2 on
880b852, 3 ps): doubled wires, every seed at 3 ps in both, no seed moved more than 0.011 ps, worst
2.6315 -> 2.6318 ps; plain wires, worst 2.6627 -> 2.6628 ps, other seeds moved by up to 0.50 ps, the
3 ps step's error (oscmm-07), not the loads. The unequal loads did not matter; they are equal now.

## The route

Sizing (G3, built) meets the 3.5 ps target at all six points, with 0.56-1.02 ps to spare; the duty
trim (oscmm-04 attempt 3) is not built. By analysis on the figures above:

- A comparator trim on RC-averaged I and Q takes out the stages' and tap buffers' share (on the 4x
  ring rms about 0.9-1.0 ps rise and 0.9 ps fall together at tt), but not the doubler and output
  buffer's, which it does not see (rms 0.55-0.70 ps, worst of 20 alone 1.77-1.79 ps), and it adds the
  comparator's own offset one for one (0.56 ps a mV on Q's rises, 0.89 on I's falls: oscmm-04). With
  what is left, about 1.8 ps plus the offset's, the trim would gain some 0.5-1 ps over sizing.
- It costs two offset-cancelled comparators, trim banks on the four I and Q buffers (-0.6 to -1.7 %
  of the bands, oscmm-04), logic, ports and calibration cycles, and a new failure mode (an offset
  that the cancellation misses).
- Sizing already paid its cost (the ring's power, measured by the osc and loop benches, not here)
  and keeps the bands within about 5 % (band 31) and Kvco at 2.0 GHz within 2 % of the first cut
  (tt: 4.171 GHz/V against 4.246).

So the figures pick sizing. The trim stays the fallback if the 100-seed runs (make oscmm-100, not run
here) put a seed over 4 ps. The next lever on the remaining variance is the doubler and output
buffer (cells/dbl.sch, outbuf.sch, dbl-04's sizing), outside these cells.

## CPU of the runs

| run | what | cpu_min |
|---|---|---|
| b-rec (6 points), b-rec2 (6 points) | record runs, 72d76f6 and d8cea97 | 0.43-0.73 a point, 6.4 in all (ff's first two, stopped by the stall, not counted) |
| b-oscmm-tt (8c8c6f8) | oscmm tt, dummies at 0.35 fF, 3 ps | 2.88 / 1.86 (plain / doubled wires) |
| b-oscmm-ss | oscmm ss, 3 ps, before oscmm-06's fix | 1.90 (plain); doubled wires stopped at seed 3 |
| b-oscmm-ss2, b-oscmm-ff, b-oscmm-tt2 | oscmm on the equal loads, 20x converter | 1.87 / 1.93, 2.83 / 2.47, 2.19 / 1.39 |
| b-oscmm-ss3 | oscmm ss at 2 ps, 20x | 2.59 / 1.82 |
| b-oscmm-tt3, b-oscmm-ss4, b-oscmm-ff2 | the first table | 2.28 / 2.20, 2.35 / 2.70, 3.41 / 2.47 |
| b-taps/tt | nominal ring, four dummy loads, 1 ps | 0.90 + 1.80 |
| b-grp/tt-stage, tt-tap, tt-out; ss-... | groups | 4.13, 4.21, 3.08; 2.34, 2.56, 2.30 |
| b-grp/tt-fine, tt-2ps | oscmm-07's step runs | 1.27, 2.86 |

The machine was shared (load average 2-7 on 8 cores), so CPU minutes read high.

## Not done

- 100 seeds (make oscmm-100); groups at ff, with doubled wires, at 2 ps, or on the 32x converter.
- Why the doubler and output buffer's share rose.
- The group and load runs hold the bias by its operating point, like the bench; the bias cell's own
  offsets are not in any run.
