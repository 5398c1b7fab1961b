# crossings: pfdcp and osc's drift at ss -40 C, 0.665 V, kr = kc = 0.8 (review G4)

Runs: `signoff sim signoff/kilnpll.toml BENCH --corner ss --at temp=-40 --at vdd=0.665 --at kr=0.8 --at
kc=0.8 --at cw=1.5e-16 --at cspine=5e-14` (pfdcp -j 1, osc -j 2), one folder a run, ngspice 45, one
thread a run; the cells and benches of each commit named. `make crossings` was not run whole, and the ff
125 C crossing's osc and model bench were not run.

## pfdcp

| commit | static_phase_err_ps | ref_spur_dbc | cpu_min |
|---|---|---|---|
| 2e86c88 (before) | no figure: the static decks' operating points failed (pfdcp-07) | no figure | stopped |
| 4d3b384 (ramped start, pfdcp-07) on ead0f52's cells | 1.828 | -81.29 | 2.36 |
| cf4198f (with vco_v2i's rvt input, below) | 1.467 | -79.51 | 2.81 |

At cf4198f: band 24, lock VCTRL 0.3231 V, Kvco 3.669 GHz/V (ring). Every static deck and the spur ran
from the ramped start.

## osc

| commit | drift_margin_pct (row >= 0) | at | fout_min / max (GHz) | overlap % | Kvco/f min | search margin % | div_err, gain_count_err | cpu_min |
|---|---|---|---|---|---|---|---|---|
| crossings-01 (first cut) | -4.14 | | 2.630 / 10.17 | 326.9 | 0.938 | 12.32 | 0, 1 | 13.23 |
| aee6261 (4x ring, 32x converter, NBV in lock: osc-10) | **-2.051** | N = 12, x0.95 | 2.657 / 10.82 | 266.5 | 0.933 | 11.18 | 0, 0 | 5.74 |
| attempt 1: N2 192 fins | **-1.576** | N = 11, x0.95 | 2.657 / 11.52 | 372.1 | 1.181 | 17.12 | 0, 0 | 5.60 |
| attempt 2, kept (cf4198f): N8 rvt 192 fins | **+1.787** | N = 10, x0.95 | 2.657 / 11.69 | 401.5 | 1.251 | 20.10 | 0, 0 | 5.42 |

Case (aee6261): bands picked at -40 C for N = 8..12 (13, 17, 20, 22, 24) run at 125 C with the supply
at 0.632 V reach at tap 7 only 0.3-1.4 % above N x 250 MHz (N = 12: 2.9854 GHz for 3.000), less one
search count. NBV in lock sits 2.1-2.7 mV under calibration's there (vco_v2i's gates take +24 to +54 pA
through RF at kr = 0.8); holding NBV at calibration's instead (scratch drift run on the same operating
points) gives -1.21 %: the rest is the converter's current at the top when hot and the supply 5 % down.

Cause: what the rule needs is the hot ring's tuning above the cold tap 3, up to one band step (3.5-5.3 %
near these targets) plus one count. vco_v2i's current at tap 7, 125 C, 0.632 V is 1185 uA against 881
uA at tap 3, -40 C, and the ring turns current into frequency about half as well hot at the top as cold
at tap 3 (d ln f / d ln I 0.30 against 0.60, from this run's bands and the NBV run). The floor's
temperature coefficient cannot close it: raising the hot floor moves tap 0 (the V_lo cases, 4.1 % left)
more than tap 7.

Attempts (vco_v2i, DC currents from scratch operating points of bias + vco_v2i at the rule's points):
1. N2 (lvt, l = 160n) 128 to 192 fins: +13 % at the hot top, +2.2 % at the cold tap 3; -1.58 %: the cases
   move, and N = 11 (band 21, the target 3.9 % above its cold tap 3) sets it. Not kept.
2. An rvt input N8 (l = 160n, 192 fins) beside N2: below its zero-TC point up to tap 7, so it adds 252 uA
   at tap 7 hot and 5 uA at tap 3 cold; +1.79 %, least at N = 10, x0.95.
   Kept (commit cf4198f). Screened and not run: the same device at l = 320n and 640n (the same shape),
   a degenerated lvt input (its current at the cold tap 3 costs twice what it gives hot).

What attempt 2 costs, from these runs (the converter's own noise does not rise):

| figure | before | after (cf4198f) |
|---|---|---|
| model bench jitter_ps, tt / ss 125 C / ff -40 C | 2.943 / 2.391 / 3.114 (doc/margins.md) | 3.486 / 2.867 / 3.934 |
| vco_v2i's share (ps) | 1.88 / 1.46 / - (vco-11) | 1.671 / 1.461 / 1.727 |
| lpf R's share (ps) | 1.87 / 1.52 / - (vco-11) | 2.644 / 2.055 / 3.074 |
| Kvco at 3.0 GHz, tt (pfdcp's ring runs) | 5.993 GHz/V | 8.247 GHz/V |
| pfdcp tt static_phase / ref_spur (doubled wires) | 3.389 / -79.21 (2.990 / -77.81) | 4.805 / -77.40 (4.278 / -76.06) |
| pfdcp ff static_phase / ref_spur | 5.455 / -75.0 | 7.383 / -73.01 |
| pfdcp at the ff 125 C crossing | 22.05 / -58.3 (first cut, crossings-01) | **29.07** / -55.70 (Icp 6.6 uA at T = 10, Kvco 10.9 GHz/V) |

The rvt device adds slope at the lock point too (tt: 2.29 to 3.36 mA/V of converter current a volt at
0.336 V), so the loop's Kvco rises about 40 %, the trim law lowers Icp, and the filter resistor's and
the pump's noise and the pump's leakage error rise with it. Every model row holds at tt, ss and ff (the
stretch jitter row, 4 ps, by 0.07 ps at ff), trim code 4 at ff -40 C for N = 8..12. The ff 125 C
crossing's static phase was already over its row (signoff/pending); it is further over now.
The osc rows at the sign-off corners with attempt 2: osc-10.

## For signoff/pending (not edited here)

    crossing-pfdcp-ss-cold   closed: static_phase 1.467 ps, ref_spur -79.51 dBc at ss -40 C, 0.665 V, kr = kc = 0.8 (crossings-02, pfdcp-07)
    crossing-drift-ss-cold   closed: drift_margin +1.787 % there (vco_v2i's rvt input; crossings-02)
    crossing-static-phase-ff-hot  29.07 ps on cf4198f (row 20; vco_v2i's higher Kvco lowers Icp; the pump's G2/H2 changes not in this run)
