# oscmm: the mismatch bench for the alternate-period error

The bench of rows alt_period and alt_period_w2 (`benches/oscmm.py`, a command bench in
`signoff/kilnpll.toml`, tests in `tests/test_oscmm.py`). What it measures, how each seed is set where
calibration leaves it, the runs at the three corners with the wires doubled and not, and their CPU.
The figures miss the row at every corner: `oscmm-02-alt-period-over-row.md`.

## What is measured

- Circuit: the ring (`spice/vco.spice`: four vco_stage, vco_v2i, eight tap buffers), the doubler and
  the output buffer into the spine ({cspine}) on transistors; CK drives the divider's clock load
  (ring.DIV_CK_LOAD), no divider. The bias cell is held by its operating point (ring.bias_taps), VCTRL
  and NBV from bench sources as osc's band run gives them (100 ohm onto C2's 1 pF x kc, 10 ohm onto
  CF's 10 pF x kc).
- Mismatch: DELVTRAND on every one of the 131 devices of those cells (4 x 20 in the stages, 7 in
  vco_v2i, 8 x 4 in the tap buffers, 8 in the doubler, 4 in the output buffer), each its own draw of
  N(0, 15 mV / sqrt(nfin x m)), seeds 1..20 of numpy's default_rng, drawn instance by instance in the
  order of `spice/vco.spice`, then dbl, then outbuf. Each instance is a renamed copy of its leaf
  (`vco_stage_mm7_xvco_stage3` and so on), so the four stages are four draws. The bias cell is left
  off the mismatch: its own offsets move the ring by up to 20 % (design review F11), which
  calibration takes out. BSIM-CMG's DELVTRAND is an instance parameter of the OSDI model: +30 mV on
  a 2-fin nmos_lvt at VGS = 0.35 V moved its current from 13.2 to 18.5 uA, -30 mV to 8.7 uA (scratch
  operating point, tt); the sign does not matter for a zero-mean draw.
- Reading: at the spine (CLKOUT crossing VDD/2), the periods between rising edges and between falling
  edges over 4 ring cycles (8 output periods each). "Even" periods begin at the first like edge after
  IP rises (the doubler's I input); the read starts at the first IP edge of either kind after 2.2 ns,
  and from IP falling the sign is turned (its first like edge is the other edge of the pair). A
  seed's error is the larger of |mean(even) - mean(odd)| over rises and over falls; the rise-to-rise
  error is twice Q's duty error, the fall-to-fall twice I's (dbl-01). alt_period_err_ps is the worst
  seed's error; alt_period_mean_ps and alt_period_sigma_ps the mean and sample standard deviation of
  the 20 seeds' errors; samples = 20.
- Checks that fail the run: an aborted or unfinished ngspice run (ngrun), fewer than two CK edges or
  no IP edge of either kind after 2.2 ns (the ring stopped), output edges per ring cycle off 2 by more
  than 0.01 (rises and falls each), fewer than 9 like output edges after the anchor (no reading), a
  seed still more than 2 % off its frequency after three corrections, the nominal ring more than 2 %
  off at the calibrated VCTRL.

## Where each seed runs

Calibration would leave each seed's ring at exactly 2.0 GHz. The bench takes the band that the
search picks for 2.0 GHz at the corner (kvco.RECORDED's pick, confirmed on the tune run's tap-3
frequencies of it and the band above: tt band 19, ss 25, ff 6; with doubled wires 19, 26, 7) and the
nominal ring's VCTRL for 2.0 GHz, interpolated between taps 3 and 4 of the tune run (taps 7, 5, 4,
3, 1 of the band). The seeds' offsets in vco_v2i move the ring a long way at that VCTRL: at tt seed
3 ran 13.2 % fast and seed 4 8.3 % fast, with doubled wires seed 9 11.5 % slow (first cut of the
bench: every seed first at the calibrated VCTRL, then corrected from the nominal Kvco: at tt 3 of
the first 4 seeds needed it, and seed 3 was still 2.95 % fast after two corrections; with doubled
wires 11 of the first 14 seeds needed it).
So each seed now starts at its own VCTRL (first_vctrl): one DC sweep of VCTRL over taps 0..7 with
every seed's vco_v2i copy and its stages' starve devices (gates on VN and VP, drains at 0.15 and
0.85 VDD), each seed at the VCTRL where the sum over its stages of 1/I_N + 1/I_P equals the
nominal's at the calibrated VCTRL (1.3 CPU seconds for 21 seeds). The frequency ratio follows that
measure with an exponent of 0.70-0.76, the same for a VCTRL step of the nominal ring as for a seed's
offsets (tt: seeds 1-4 at one VCTRL 0.70, 0.86, 0.72, 0.71; nominal taps 3 to 4..7 0.76..0.70), which
is why matching it matches the frequency. In all six runs below every seed landed within 1.9 % of
2.0 GHz on its first run (-1.02 % to +1.82 %), so no correction ran. The correction is kept: a seed
more than 2 % off runs again with VCTRL moved along the nominal tuning curve scaled by its frequency
ratio, a band step towards the target where that leaves the curve's taps, at most three times.

Seeds 3 and 17 need VCTRL at or below tap 0 (0.199-0.220 V) at tt, ff and ss with doubled wires: the
sweep starts them at tap 0, where they ran +1.8 % (seed 17, tt) or within 1 %. The chip's search
would put them a band or more lower, near tap 3; the bench keeps the nominal band (set so for the
bench's cost), so these two seeds run with the least starve current of any seed. Their errors (3.5
and 1.3 ps at tt) are not the worst.

## Schedule, step and the reading's floor

- Supply up about 0.5 ns (tanh), the band's bits at 0.7 ns (98 % of the supply), VCTRL and NBV with
  the supply. In 8-12 ns runs of seed 18 (the worst) and the nominal ring at tt with doubled wires
  (the bits at 1.2 ns there, the first cut's), ss and ff, each read cycle by cycle: seed 18's errors are within the floor below from the cycle
  that begins at 2.08-2.19 ns on (ss: -6.00 ps for the cycle from 1.66 ns, -6.44 from 2.16 ns, then
  -6.17..-6.41); the read starts at 2.2 ns. The run ends at 2.2 ns + 5 ring cycles at 1.96 GHz
  (4.751 ns).
- Step: 3 ps at 0 C and above (83 steps a 4 GHz output cycle; osc's band run's), 2 ps below (ff,
  -40 C), each with the next finer step on a stall. At ff -40 C, 3 ps stalled in every seed's run
  ("timestep too small" at 2.1-3.8 ns of 5.3) and in the tune run, and so did 2.5 ps (seeds 1 and 2);
  with the wires doubled it did not. The first cut's ff run spent 5.28 CPU minutes for that, most of
  it in the stalled attempts.
- Floor: the nominal ring reads -0.03 / -0.00 ps (rise / fall) at tt, -0.11 / +0.17 at tt with doubled
  wires, -0.01 / -0.04 at ss, -0.00 / -0.02 at ss doubled, -0.002 / -0.002 at ff and ff doubled (2
  ps). The 3 ps runs carry a slow error of up to +-0.2 ps that follows the beat between the period
  and the step grid: in a 12 ns nominal run at tt with doubled wires the cycle-by-cycle reading went
  from +0.06 to +0.16, down to -0.16 and back up (rises; falls the mirror image, to +-0.20 ps);
  crossings read by a cubic through six points gave the same, so it is the integration, not the
  interpolation. At 2 ps it is under 0.02 ps (ff). Seed 18 at tt read -5.915 ps (falls) at 3 ps,
  -5.902 at 2 ps and -5.899 at 1 ps; the nominal at 1 ps -0.001 ps. ss's seed 18 moved from 6.42 to
  6.22 ps between the bench's first cut (read from the first IP rising edge after 2.5 ns) and this
  one: the same slow error, read at another phase.

## Runs

`signoff sim signoff/kilnpll.toml oscmm --corner C --out .../oscmm-C` at tt, ss and ff; each runs the
plain point and the _w2 point (cw = 0.3 fF, cspine = 100 fF) side by side, two ngspice at a time.
Commit fee9289 (later commits change no deck, reading or figure: documents and one printed comment
line). The machine was shared with the other members' runs, load average 8.2-8.9 on 8 cores throughout, so CPU minutes
read high (ci-time.md: up to 1.8 times). There is no last CI figure: the bench is new.

| point | step | points a seed run | seed runs | alt_period_err_ps (seed) | mean | sigma | rms rise / fall (ps) | cpu_min |
|---|---|---|---|---|---|---|---|---|
| tt 25 C | 3 ps | 1,593 | 21 | 5.915 (18) | 2.382 | 1.350 | 2.06 / 2.30 | 2.05 |
| tt 25 C, doubled wires | 3 ps | 1,593 | 21 | 5.856 (18) | 2.483 | 1.317 | 2.11 / 2.36 | 1.88 |
| ss 125 C | 3 ps | 1,593 | 21 | 6.223 (18) | 2.664 | 1.417 | 2.24 / 2.53 | 2.45 |
| ss 125 C, doubled wires | 3 ps | 1,593 | 21 | 6.404 (18) | 2.843 | 1.425 | 2.35 / 2.70 | 2.46 |
| ff -40 C | 2 ps | 2,385 | 21 | 5.671 (18) | 2.233 | 1.326 | 1.97 / 2.16 | 2.78 |
| ff -40 C, doubled wires | 2 ps | 2,385 | 21 | 5.648 (18) | 2.272 | 1.305 | 1.98 / 2.20 | 2.85 |

Each run: bias_taps (one operating point), the tune run (6 points, 3,520 points at 3 ps, 18 s at tt),
the nominal ring, first_vctrl (one DC sweep), 20 seeds. A seed's run took 3.8-9.9 s of ngspice's
analysis time at 3 ps (1,593 points; 2.4-6.2 ms a point with the machine's load) and 5.6-11.0 s at 2
ps (2,385 points). The six runs come to 14.5 CPU minutes against the plan's 24 (4 a run).

Every seed's signed rise / fall errors (ps), seed 0 the nominal ring:

| seed | tt | tt w2 | ss | ss w2 | ff | ff w2 |
|---|---|---|---|---|---|---|
| 0 | -0.03 / -0.00 | -0.11 / +0.17 | -0.01 / -0.04 | -0.00 / -0.02 | -0.00 / -0.00 | -0.00 / -0.00 |
| 1 | -1.68 / -0.46 | -2.02 / -0.30 | -2.42 / +0.12 | -2.93 / +0.26 | -1.24 / -0.76 | -1.29 / -0.62 |
| 2 | +3.21 / +1.54 | +3.24 / +1.66 | +3.21 / +1.91 | +3.36 / +2.28 | +3.05 / +1.27 | +3.07 / +1.38 |
| 3 | -3.52 / -0.46 | -3.53 / -0.36 | -3.78 / +0.01 | -3.93 / -0.03 | -3.47 / -0.80 | -3.43 / -0.71 |
| 4 | -1.41 / +1.33 | -1.46 / +1.41 | -1.52 / +1.57 | -1.65 / +1.74 | -1.40 / +1.14 | -1.49 / +1.15 |
| 5 | -1.99 / -1.98 | -2.17 / -1.89 | -2.60 / -1.96 | -2.81 / -1.97 | -1.74 / -1.86 | -1.79 / -1.85 |
| 6 | -1.38 / +0.59 | -1.53 / +0.74 | -1.39 / +0.86 | -1.46 / +1.34 | -1.39 / +0.35 | -1.44 / +0.52 |
| 7 | -4.00 / -2.08 | -3.97 / -2.26 | -4.27 / -2.22 | -4.27 / -2.56 | -3.86 / -2.02 | -3.81 / -2.10 |
| 8 | +0.02 / +0.10 | +0.13 / +0.12 | +0.09 / +0.12 | +0.18 / +0.01 | -0.04 / +0.08 | -0.02 / +0.07 |
| 9 | +2.86 / -3.22 | +2.97 / -3.43 | +3.09 / -4.19 | +3.37 / -4.55 | +2.63 / -2.60 | +2.65 / -2.75 |
| 10 | -0.90 / +0.09 | -1.12 / -0.02 | -1.22 / +0.20 | -1.65 / +0.18 | -0.68 / +0.09 | -0.83 / +0.02 |
| 11 | +1.95 / -1.04 | +1.91 / -1.18 | +1.91 / -1.29 | +1.85 / -1.24 | +1.96 / -1.14 | +1.97 / -1.25 |
| 12 | -1.28 / -1.48 | -1.34 / -1.66 | -1.62 / -1.66 | -1.64 / -1.95 | -1.03 / -1.36 | -1.07 / -1.45 |
| 13 | -0.11 / +2.10 | +0.05 / +2.18 | +0.39 / +2.14 | +0.69 / +2.26 | -0.29 / +2.10 | -0.17 / +2.15 |
| 14 | +0.61 / +2.54 | +0.71 / +2.64 | +0.69 / +2.82 | +0.58 / +2.97 | +0.69 / +2.23 | +0.64 / +2.33 |
| 15 | +2.20 / -4.05 | +2.38 / -4.23 | +2.34 / -4.50 | +2.63 / -4.62 | +2.16 / -3.82 | +2.23 / -3.87 |
| 16 | +2.02 / +1.57 | +2.05 / +1.59 | +2.02 / +1.55 | +2.06 / +1.92 | +1.95 / +1.35 | +1.93 / +1.47 |
| 17 | +1.26 / -0.63 | +1.40 / -0.56 | +1.73 / -0.71 | +1.95 / -0.60 | +0.87 / -0.64 | +0.92 / -0.58 |
| 18 | -2.34 / -5.92 | -2.26 / -5.86 | -2.61 / -6.22 | -2.35 / -6.40 | -2.19 / -5.67 | -2.15 / -5.65 |
| 19 | -1.63 / -3.34 | -1.44 / -3.46 | -1.57 / -3.47 | -1.36 / -3.68 | -1.75 / -3.41 | -1.71 / -3.44 |
| 20 | -1.49 / -1.58 | -1.48 / -1.69 | -1.00 / -2.03 | -1.01 / -2.21 | -1.64 / -1.35 | -1.70 / -1.42 |

The same draws give nearly the same errors at every corner: the error is the devices' offsets, not
the process. Doubled wires move a seed's error by -0.06 to +0.51 ps (ss), -0.06 to +0.34 (tt), -0.05 to
+0.15 (ff). The signed means (rise -0.37 to -0.43 ps, fall -0.82 to -0.85 ps) lie within two standard
errors of the mean of 20 (0.5 ps) of zero; 100 seeds at tt give +0.03 / +0.06 ps (oscmm-03).

## Not done

- The bias cell's own mismatch is not in the run (above); neither are supply noise and device noise.
- A search per seed (the chip's calibration, F11's wording) was not built: seeds keep the nominal
  band. Seeds 3 and 17 sit at tap 0 for it.
- 100 seeds (`make oscmm-100`) ran at tt only: `oscmm-03-hundred-seeds.md`.
