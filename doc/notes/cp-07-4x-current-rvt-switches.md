# cp: 4x the current, rvt source switches

Case (design review G2, H2): the loop filter goes to R 2.5k, C1 75p, C2 1.25p, so the pump must
carry about 4x its current for the same bandwidth; and at ff 125 C, 0.665 V, kr = kc = 1.2 the off
source switches (lvt, 16 fins) leaked about 42 nA into OUT against a 9.2 uA pump, 22 ps of static
phase (crossings-01). Switches scaled 4x with the current would leak 4x as much.

## Sizes

- Every device of the first cut's cp at 4x its fins, and CNG, CPB, CREP at 4x their capacitance
  (4p, 2p, 0.8p): the same current densities (0.2 uA/fin in the mirrors at T = 15, tt), so
  Iu_cp = 2*Iu (3 uA at tt, B = 2) and every node keeps its voltages and time constants. The law's
  TRIM_K stays 157 (model/corner.py: ICP_UNIT_NOMINAL 3.0 uA, TARGET_LOOP_GAIN 23 mA*MHz/V).
- Source switches of every mirror device (NSUA, NSDA, the twins', the replica's, NPC's, NND's, the
  tail's and the diode's) rvt, l = 20n, at 1 fin per 8 mirror fins (was lvt, 1 per 4): every mirror
  device still sees the same drop. Per fin at ff 125 C, 0.665 V, 0.3 V across, Vgs = 0 (deck `leak`):
  pmos lvt 7.3 nA, rvt 1.3; nmos lvt 4.1, rvt 0.59.
- Diode PB split 120 + 392 fins (x4.27 on paper) for 124 + 388, so that 1:8 is exact on both parts
  and BOOST stays about x4 with the larger drop at 4x density.
- The trim legs' drain switches stay slvt (4x fins): their leakage goes into PB, not OUT.

## Attempts (pfdcp at ff 125 C, 0.665 V, kr = kc = 1.2, main point, old lpf)

| cell | pump_leak_na | static_phase_err_ps (taps 0 / 7) | ref_spur_dbc | CPU min |
|---|---|---|---|---|
| first cut (lvt 1:4, 9.2 uA scale, this bench) | 41.73 | 23.16 (-23.16 / -20.53) | -58.25 | 0.95 |
| 4x, rvt 1:4 | 41.93 | 11.85 (-11.85 / -5.35) | -58.54 | 0.93 |
| 4x, rvt 1:8 (kept) | 21.96 | 8.85 (-8.85 / -1.17) | -62.91 | 0.91 |
| 4x, rvt 1:8, slvt mirror devices | 21.95 | 8.31 (-8.31 / -0.70) | -63.12 | 0.86 |

The slvt mirrors were not kept: 0.5 ps for UP - DN of -1.4 % (was -0.9 %) and -6.9 % boosted at
ss, T = 27, tap 7. At 1:8 the BOOST edges settle 30-45 % slower than at 1:4 (replica loop below):
the switch's drop at BOOST density adds to the diodes' 1/gm.

## Why the static phase is not under 5 ps at 125 C

The leakage part is -2.5 ps (ff hot) and -1.1 ps (ss); the rest is charge sharing at the source
nodes. Off, SUA falls from VDD less the drop until NUA passes only the switch's leakage (ff hot: 0.66
to 0.42 V over the whole cycle), and that charge goes through NUA into OUT; SDA likewise rises and
takes charge from OUT. With rvt switches the nodes swing further (the lvt cut stopped at 0.50 and
0.16 V), and at tap 0 SDA meets OUT (0.195 V against 0.200), so DN's share is cut short while UP's is
not (UP's tail after 300 ps 0.43 fC, DN's 0.23, tap 0; at tap 4 0.42 and 0.37). The zero moves with
the tap: -6.3 ps from charge sharing at tap 0, +1.0 at tap 7 (ff hot). Not changed: the swing is what
keeps the leakage low (a source switch off at nA needs the mirror's Vgs well below its on value), and
a lower C per unit of Icp needs a higher current density, against the pump's same-density sizing
(BOOST headroom, cp-05). Drain switching (steering) would end it, but the pump's architecture keeps source switches.

## Measured (scratch decks, 4x cell at 347a997's netlist; bias cell in each deck)

Icp (mean of UP alone and DN alone, .op, OUT held at taps 0..7; deck `dc`):

| corner | step | base | unit at the law's code, tap 4 (taps 0..7) | T = 0 | law code | T = 31 |
|---|---|---|---|---|---|---|
| tt | 2.976 uA | 2.15 | 3.038 uA (2.971-3.097), T = 15 | 6.19-6.64 uA | 50.50-52.65 | 96.46-100.25 |
| ss | 2.332 | 2.36 | 2.378 (2.309-2.421), T = 24 | 5.35-5.68 | 60.02-62.95 | 75.35-79.18 |
| ff | 3.858 | 2.13 | 3.950 (3.859-4.048), T = 10 | 7.90-8.59 | 46.31-48.57 | 125.45-129.83 |

The first cut's unit, 4x: 3.03 (tt), 2.40 (ss), 3.91 (ff).

UP - DN over taps 0..7, unboosted / boosted (deck `dc`), and BOOST's ratio:

| corner, T | UP - DN | boosted UP - DN | BOOST |
|---|---|---|---|
| tt 0 / 15 / 31 | -0.78..-0.09 / -0.39..+0.12 / -0.35..+0.18 % | -0.49..+0.06 / -0.49..+0.34 / -1.81..+1.05 % | x4.09-4.18 / 4.06-4.09 / 3.77-3.96 |
| ss 0 / 15 / 24 / 31 | -0.96..-0.16 / -0.75..+0.16 / -0.78..+0.25 / -0.84..+0.31 | -0.79..+0.05 / -1.82..+0.76 / -4.16..+1.71 / -6.29..+3.36 | x3.96-4.01 / 3.89-4.01 / 3.64-3.90 / 3.38-3.75 |
| ff 0 / 10 / 15 / 31 | -0.67..-0.01 / -0.32..+0.09 / -0.27..+0.10 / -0.21..+0.12 | -0.38..+0.08 / -0.19..+0.15 / -0.20..+0.19 / -0.47..+0.45 | x4.08-4.20 / 4.10-4.16 / 4.09-4.13 / 3.96-4.04 |

Replica loop (deck `bt`: DN held on at tap 4, EN at 3 ns, BOOST up at 250 ns, down at 500 ns, OUT
tap 4 -> 7 at 700 ns; DN within 2 % of its final current; the first cut's cell in the same deck):

| | after EN | BOOST up | BOOST down | R - OUT 10 ns after the step |
|---|---|---|---|---|
| tt, T = 15 | 107.4 ns (first cut 102.6) | 16.8 (12.9) | 37.0 (30.1) | -9.1 mV (-10.7) |
| ss, T = 24 | 109.8 (102.1) | 30.7 (21.0) | 54.2 (42.1) | -15.4 (-17.2) |
| ff, T = 10 | 90.9 | 10.3 | 24.2 | -8.0 |
| tt / ss, rvt 1:4 | 104.0 / 103.7 | 13.3 / 22.2 | 30.6 / 43.4 | -10.5 / -17.0 |

Noise (deck `nz`, .noise, UP and DN held on at tap 4, OUT's current sensed by a 0 V source and an
h source; BSIM-CMG's default flicker, the kit's cards have none):

| | Icp | S_i at 1 MHz | S_i/Icp^2 |
|---|---|---|---|
| tt, T = 15 | 51.6 uA | 1.14e-22 A^2/Hz | -133.7 dB/Hz (first cut -127.5) |
| ss, T = 24 | 61.8 | 1.29e-22 | -134.7 (-128.5) |
| ff, T = 10 | 47.4 | 1.08e-22 | -133.2 |

Idle supply current of the pump at tt, T = 15: 183 uA (128 uW; first cut 45.9 uA).

## The law's codes (cp-06's arithmetic, u_tt = 3.0 uA, G = 23 mA*MHz/V, B = 2)

B + T = G*0.700/(u_tt*(Kvco/N)*VDD). Kvco/N from the model bench's tune runs on the 4x ring
(doc/datasheet.md: 6.248 GHz/V at 3.0 GHz and 4.165 at 2.0 GHz at tt, 4.310 and 3.036 at ss) and
pfdcp's ff run (8.719 GHz/V at 3.0 GHz, ff -40 C; no 2.0 GHz figure at ff, taken equal in Kvco/f):

| case | Kvco/N | B + T | T | spare |
|---|---|---|---|---|
| tt, N = 10 | 521 MHz/V | 14.7 -> 15 | 13 | 11 / 16 |
| fastest: ff, -40 C, N = 8, kr = 0.8 | 727 (770 if Kvco/f rises 6 % at 2.0 GHz, as at ss) | 10.0 (9.5) | 8 (7-8) | 5-6 above T = 2 |
| slowest: ss, 125 C, N = 12, kr = 1.2 | 359 | 22.5 | 20-21 | 8-9 below T = 29 |

## pfdcp on this branch (40703d0; lpf still R 10k, C1 25p, C2 1p, 26 pF)

| point | band, Kvco | T, Icp | pump_leak_na | static_phase_err_ps | ref_spur_dbc | CPU min |
|---|---|---|---|---|---|---|
| tt | 27, 5.993 GHz/V | 13, 45.3 uA | -0.48 (tap 7) | 2.110 | -69.37 | 0.98 |
| ss | 30, 4.028 | 27, 68.3 | +18.66 (tap 0) | 5.963 | -68.83 | 1.01 |
| ff | 20, 8.719 | 6, 31.5 | -0.66 (tap 7) | 2.152 | -64.60 | 1.10 |
| ff 125 C, 0.665 V, kr = kc = 1.2 | 30, 7.761 | 14, 34.7 | +21.96 (tap 0; 0.063 % of Icp) | 8.852 | -62.91 | 0.91 |
| the same, doubled wires | | | +22.09 | 8.374 | -62.23 | 0.94 |

The first cut's, for scale: tt 3.39 ps, -79.2 dBc (datasheet); ff hot 22.05 ps (crossings-01), 23.16
ps with the 4x ring in this bench. Not run: pfdcp with the new lpf, the doubled-wire points at tt,
ss and ff, the pump with pulses over taps 0..7 (cp-06's deck `tr`; the match above is by .op),
random mismatch, the loop and model benches.
