# vco: measured, first cut on transistors

Runs: scratch ring decks on the built netlists (`spice/vco.spice` with `vco_stage`, `vco_v2i` and
`tapbuf`), ngspice 45, BSIM-CMG through OSDI, trap, 4 ps maximum step. The supply ramps up with a
smooth tanh edge, NBV is a 2-fin l=80n diode fed by an ideal {1.5u/kr} (the bias cell's unit current
at tt), each used tap drives a 4+4-fin inverter into {1f*kc}, and VCTRL walks through the eight
tap voltages 0.30..0.70 VDD in one run (tanh steps, 2.5 ns each). One run per band, 32 bands.
Frequencies below are of the ring (CK); the doubler output is twice as fast.
Corners: tt (7nm_TT, 0.700 V, 25 C, kr = kc = 1.0) and ss (7nm_SS, 0.665 V, 125 C, kr = kc = 1.2),
cw = 0.15 fF. The ss run with doubled wires and the ff corners were not rerun on the final cells
(the earlier cells' ff sweeps are superseded); the `osc` bench covers them in CI.

| figure | tt | ss 125 C |
|---|---|---|
| ring, band 0 tap 0 .. band 31 tap 7 | 1.124 .. 5.023 GHz | 0.815 .. 3.619 GHz |
| frequencies rise with BAND at every tap | yes | yes |
| band step at tap 3 (ln f) | 2.3 .. 6.5 % | 2.4 .. 7.5 % |
| Kvco/f, per tap step | 0.98 .. 1.58 /V | 0.68 .. 1.00 /V |
| overlap of neighbouring bands, least | 79.8 % | 64.9 % |
| taps 3..7 against one band step + 2.6 %, worst band (30) | 0.199 against 0.090 | 0.127 against 0.101 |
| lowest band reaching 3.0 GHz at tap 7 | 21 | 29 |
| ring power (vco cell with taps), band 31 tap 4 | 0.50 mW | 0.36 mW |

Kvco/f at ss (0.68 /V and up) is above the 0.62 /V that the second plan review asked for (review
case 2 in `doc/design_review.rst`), and the coverage check of that case holds in every band below
31 at both corners.

## Drift at fixed VCTRL (review case 4)

Same deck, band 20, VCTRL held at 0.37 V, tt models, the NBV current held at the ideal 1.5 uA (the
bias cell's own temperature and supply dependence is not in these figures):

| supply \ temperature | -40 C | 25 C | 125 C |
|---|---|---|---|
| 0.665 V | 2.525 GHz | 2.459 GHz | 2.422 GHz |
| 0.700 V | 2.569 GHz | 2.513 GHz | 2.484 GHz |
| 0.735 V | 2.596 GHz | 2.548 GHz | 2.530 GHz |

Calibrated at -40 C and 0.735 V, the ring falls by 6.9 % at 125 C and 0.665 V; at a fixed supply of
0.7 V, by 3.3 % from -40 to 125 C. The planned 1 % drift margin does not hold this. At ss the worst
band keeps 0.127 - 0.075 = 5.2 % of tuning above a target at the top of its band, which covers the
temperature drift alone but not temperature and supply together. The case stays open and listed in
`signoff/pending`.
