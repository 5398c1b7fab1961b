# model bench: measured at tt, and what it costs

Run: `signoff sim signoff/kilnpll.toml model --corner tt` (bench command `python3 benches/blocks.py`),
7nm_TT, 0.70 V, 25 C, kr = kc = 1, cw = 0.15 fF, spine 50 fF; the cells as built in this tree (the
bias and vco_v2i before the F10 filter). Figures by run (benches/blocks.py names them):

| figure | tt | run |
|---|---|---|
| band the search picks for 2.0 / 3.0 GHz | 15 / 25 | search (fit of five bands at tap 3), tune |
| lock VCTRL at 2.0 / 3.0 GHz | 0.3381 / 0.3496 V | tune |
| Kvco at 2.0 / 3.0 GHz (ring, at the divider's input) | 3.12 / 4.67 GHz/V | tune |
| band 25 at taps 0..7 | 2.456, 2.573, 2.728, 2.909, 3.096, 3.279, 3.444, 3.590 GHz | tune |
| VPRE taps 0..7 | 0.2092 .. 0.4904 V | bias_op |
| Gamma_rms / Gamma_dc of a ring node (q_max = C_node x VDD, 35 fC) | 0.56 / 0.0095 | isf (20 kicks of +-1 fC, 3.00 GHz) |
| L(1 MHz) at 3 GHz, ring nodes white / flicker | -89.8 / -137.7 dBc/Hz | isf, noise_ring |
| L(1 MHz) at 3 GHz, vco_v2i / bias (FM) | -73.6 / -63.5 dBc/Hz | noise_fm, tune |
| VCTRL-referred noise of bias + vco_v2i at 1 MHz | 212 nV/sqrt(Hz) | noise_fm |
| pump unit, base (Icp = Iu (B + T), codes 0 and 31, tap 4) | 1.438 uA, B = 17 (17.06) | pump_op |
| Icp at T = 16, tap 4 | 47.8 uA | pump_op |
| UP/DN mismatch at T = 16, worst of taps 0..7 | -0.92 % | pump_op |
| BOOST gain at T = 16, tap 4 | 3.63 | pump_op |
| PFD reset pulse at zero phase error | 55.3 ps | pfd_pulse |
| pump output noise, REF-cycle average, at 1 MHz | 1.03 pA/sqrt(Hz) | noise_cp, pfd_pulse |
| R, C1, C2 (netlist x kr, kc) | 8.000 k, 40.000 pF, 1.000 pF | netlist |
| preset settling to 2 mV (VCTRL and C1): from 0 V after EN / tap to tap | 48.4 / 42.7 ns | preset |

At ss (7nm_SS, 0.665 V, 125 C, kr = kc = 1.2), same command, `--corner ss`; the second column has
the wires and spine doubled (its first attempt stopped: note 05; rerun by the same script with that
corner's header):

| figure | ss | ss, wires and spine doubled |
|---|---|---|
| band for 2.0 / 3.0 GHz | 24 / 30 | 24 / 31 (the search ends on band 31 still slow: cal_fail) |
| lock VCTRL at 2.0 / 3.0 GHz | 0.3270 / 0.3558 V | 0.3544 / 0.3461 V |
| Kvco at 2.0 / 3.0 GHz | 2.23 / 3.06 GHz/V | 2.11 / 3.16 GHz/V |
| Gamma_rms / Gamma_dc | 0.56 / 0.030 | 0.52 / 0.013 |
| L(1 MHz) ring white / vco_v2i / bias | -87.8 / -74.7 / -64.3 dBc/Hz | -88.1 / -74.3 / -63.9 dBc/Hz |
| pump unit, base; Icp at T = 16 | 1.109 uA, 18 (17.67); 37.7 uA | same |
| UP/DN mismatch at T = 16; BOOST | -2.10 %; 3.36 | same |
| PFD reset pulse | 75.2 ps | 100.6 ps |
| preset from 0 V / tap to tap | 85.3 / 75.7 ns | 85.4 / 75.8 ns |
| CPU minutes (runs before the additive part) | 3.52 | 3.00 |
| output path, per output edge, white (rss of five nodes) | 166.4 fs | 207.6 fs |
| CPU minutes (last runs, with the additive part) | 3.79 | 3.60 |

At ss the preset from 0 V after EN takes 85 ns, past the plan's 20 REF cycles (80 ns).

The cp cell's nominal base is 16 codes; the measured currents at codes 0 and 31 give 17.06 units at
code 0 (the outputs' conductance at tap 4 adds about one unit), so the dict says 17.

**CPU minutes (own and children's, the machine shared by other runs; the last tt runs, with the
output path's additive noise over a whole cycle, note 06):**

| part | tt | tt, wires and spine doubled |
|---|---|---|
| bias_op | 0.007 | 0.008 |
| search (5 points) | 0.198 | 0.205 |
| tune (6 bands x 8 taps, 49 ns at 3 ps) | 1.451 | 1.522 |
| isf (two rings, 27 ns at 4 ps) | 1.246 | 1.257 |
| additive (two output paths, 160 kicks, 160 .noise) | 0.677 | 0.687 |
| noise_ring, noise_fm | 0.061 | 0.064 |
| pump (ops, pfd_pulse, noise_cp) | 0.137 | 0.121 |
| preset | 0.116 | 0.097 |
| total | 3.90 | 3.97 |

The budget is 3 CPU minutes a run. The two ring transients are 70 % of it and the output path's
kicks 17 %; both run at the largest
step that did not stall (note 01), the tuning run's windows are 1.3 periods of tap 3 (3 to 6 ring
periods counted over the eight nodes), and the kicks are 3.5 cycles apart (known.md's 2.5-5). With
the machine otherwise idle the search run took 15.5 CPU seconds for the same 3,190 steps that took
28.6 s shared, so an idle run is likely near 2.5 minutes; that was not measured.

Output path (additive run, tt): per-output-edge white jitter 44.9 fs (tap buffer inner node), 29.7 fs
(tap buffer output), 71.3 fs (doubler), 57.1 fs (output buffer inner node), 15.5 fs (spine), 107.1 fs
rss; 118.6 fs with wires and spine doubled. At ss the other figures above are from the runs before
the additive part was added; the last ss runs repeated them. The model's figures are not printed: model/ is not in this tree.
