# pfdcp: measured, first runs of the bench

Runs: `signoff sim signoff/kilnpll.toml pfdcp --corner C -j 1` for C = tt, ss, ff (each runs the
corner and its _w2 point, cw = 0.3 fF, cspine = 100 fF), the bench `benches/pfdcp.py` as committed
with this note; ngspice 45, BSIM-CMG through OSDI, trap. pfd, cp, lpf, bias and vco_v2i on
transistors in the pump runs; bias and spice/vco.spice (stages, converter, tap buffers) in the ring
runs. The cp cell is the first cut (Iu ~1.44 uA at tt, B ~17); the pump's unit and base are being
re-set, so these figures are the first cut's. The machine was shared (load average 12-13 on 8
cores) while these ran: CPU minutes read high by an unknown share.

## Figures

| run | band | lock VCTRL | Kvco (ring) | T (trim law) | Icp | static phase, worst tap | spur, worst harmonic | CPU min |
|---|---|---|---|---|---|---|---|---|
| tt | 25 | 0.350 V | 4.63 GHz/V | 0 (wants 13 uA: saturated) | 24.6 uA | 1.13 ps (tap 0, DIV leads) | -78.6 dBc (250 MHz) | 1.76 |
| tt, w2 | 26 | 0.344 V | 4.75 GHz/V | 0 (saturated) | 24.6 uA | 0.89 ps (tap 0) | -76.8 dBc | 1.62 |
| ss | 30 | 0.357 V | 3.10 GHz/V | 0 | 19.6 uA | 10.84 ps (tap 0, DIV leads) | -66.5 dBc | 1.66 |
| ss, w2 | 31 | 0.348 V | 3.02 GHz/V | 0 | 19.6 uA | 11.07 ps (tap 0) | -66.7 dBc | 1.59 |
| ff | 16 | 0.348 V | 6.12 GHz/V | 0 (saturated) | 31.8 uA | 0.51 ps (tap 6) | -70.0 dBc | 2.44 |
| ff, w2 | 16 | 0.358 V | 5.98 GHz/V | 0 (saturated) | 31.8 uA | 0.36 ps (tap 0) | -71.2 dBc | 2.36 |

Rows: static_phase (<= 20 ps) and ref_spur (<= -35 dBc) and their _w2 rows are met at every
corner. Plan budgets: static phase <= 10 ps is missed at ss by 0.8-1.1 ps (pfdcp-03-leakage-ss.md);
spur <= -42 dBc is met with 24 dB or more to spare.

Zero-charge offset by tap (ps, DIV falling minus REF falling at the PFD's pins; negative: DIV
leads in lock):

| run | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | -1.13 | -0.65 | -0.61 | -0.62 | -0.53 | -0.53 | -0.35 | +0.57 |
| ss | -10.84 | -9.61 | -8.94 | -8.68 | -8.59 | -8.31 | -7.55 | -6.01 |
| ff | -0.25 | -0.28 | -0.33 | -0.37 | -0.41 | -0.46 | -0.51 | -0.46 |

The charge per cycle rises with the offset at Icp (0.026 fC/ps at tt, 0.020 at ss, 0.034 at ff),
with no dead zone between the offsets (pfd-01 found the same down to 2 ps).

Spur: VCTRL moves 0.16 / 0.25 / 0.21 mV p-p (tt / ss / ff), mostly in a ~80 ps dip at each
reference edge (the pulses' imbalance, netting zero), so its harmonics are nearly equal: 6.3 / 5.5 /
5.1 / 4.9 uV at 250 / 500 / 750 / 1000 MHz at tt; the 250 MHz one is the largest spur at every
corner. At ss the idle leakage adds a sawtooth: 38 / 21 / 15 / 13 uV. Kvco_out = 2 x the ring's Kvco at the lock point (the doubler).

## Cost (CPU seconds of ngspice, tt / ss / ff)

ring runs 25 / 24 / ~50 (at ff ngspice stalls at a 5 ps step after the ring's start at -40 C and
the runs are repeated at 3.3 and 2 ps), pump currents .op 3-7, static phase (8 taps, 2 decks) 102
/ 85 / 125, spur 12-18. ff is over the 2-minute budget by 0.4-0.45 CPU minutes: its ring runs.

## Accuracy

- The step: the breakpoint grid reads the charge within 0.05 ps of a 1 ps run (pfdcp-02).
- Each offset is one reference cycle, and the first follows the release from the operating point:
  the spur run, in steady state at the interpolated zero, still nets -0.19 / -0.05 / -0.79 ps of
  Icp a cycle (tt / ss / ff). That is the figure's uncertainty; a lead cycle would remove it at
  half as much again of the static runs' cost.
- VPRE: the bench holds the lpf's VPRE pin at the preset through 1 kohm after PRE falls, so the
  preset switches leak with ~0 V across them. In the chip VPRE floats (the bias's buffer is off):
  an .op of bias and lpf with VPRE floating puts it at 0.35 V (ss), 0.04 V (tt), 0.03 V (ff) and the
  switches then leak 0.9 / 1.4 / 0.3 nA at most into VCTRL over taps 0..7: under 0.25 ps.
- The trim: the law's code is computed from this bench's Kvco at the lock point; the chip's law
  counts taps 0..7 (a secant). The code is 0 at every corner here, so it does not matter yet.

## Not run

Mismatch (no seeded DELVTRAND in these runs: the 2 ps path-match target rests on identical drawing
of REF's and DIV's input stages), BOOST and GEAR, N other than 12, supply ramps, the -40 / 125 C
ends at tt (the corners' own temperatures only), and a lead cycle before the first offset.
