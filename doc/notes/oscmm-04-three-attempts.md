# oscmm: three attempts at the alternate-period row

The row alt_period (and alt_period_w2) misses at every corner: worst of 20 seeds 5.92 ps at tt
against 4 ps (oscmm-01, oscmm-02). Three attempts, each a scratch change of the cells measured with
the oscmm bench at tt and with a short ring run for what it does to the bands. None meets both 4 ps
and the ring's bands within about 2 %, so nothing in `cells/` changes and the row stays pending with
its best figure as committed (5.92 ps at tt). The duty trim (attempt 3) meets 4 ps in the bound
below, but it is not built: it needs comparators, trim cells, logic and ports.

| attempt | scratch change | worst of 20 at tt (seed) | mean / sigma | rms rise / fall | ring bands moved (band 31 tap 7, 15 tap 3, 0 tap 0) | supply |
|---|---|---|---|---|---|---|
| none (as committed) | - | 5.915 ps (18) | 2.382 / 1.350 ps | 2.06 / 2.30 ps | - | 1209 / 705 / 554 uA |
| 1 | tapbuf first inverter 16 + 16 -> 32 + 32 fins | 4.907 ps (18) | 2.189 / 1.111 ps | 1.93 / 1.99 ps | -9.5 / -5.1 / -3.4 % | +2.4 / +6.7 / +9.3 % |
| 2 | vco_stage input pair N1-N4 32 -> 64 fins | 5.878 ps (18) | 2.237 / 1.365 ps | 1.85 / 2.27 ps | -0.7 / +4.4 / +7.4 % | +17.6 / +12.1 / +15.1 % |
| 3 | duty trim on I and Q, comparator on RC-averaged I and Q (a bound, not built) | 2.112 ps (3) | 0.989 / 0.488 ps | 0.85 / 0.95 ps | a 15-fin bank on the four I and Q buffers: -1.7 / -0.9 / -0.6 % | +0.7 / +0.2 / +0.0 % |

## How each was run

- Commit 77f61f7 with the scratch change on a copy of the project (not committed). Seeds 1..20 as the
  bench draws them, tt 25 C, plain wires (cw 0.15 fF, cspine 50 fF) unless said, step 3 ps, 1,593 time
  points a seed's run, no seed run again (every ring within 1.9 % of 2.0 GHz at its first VCTRL).
  The bench's runs: `signoff sim signoff/kilnpll.toml oscmm --corner tt` (attempt 1 also at the _w2
  point), the plain point alone with `--at cw=1.5e-16 --at cspine=5e-14`. Load average 1.1-4.8 on
  8 cores throughout (others' runs light), so the CPU minutes below read near their unloaded value.
- The ring run (a scratch script, not kept): one transient of kvco.run's kind (osc's band run's deck:
  ring, doubler, output buffer into the spine, the bias by its operating point, VCTRL at the taps'
  VPRE) at band 31 tap 7, band 15 tap 3 and band 0 tap 0, the frequency from every ring node's
  crossings; the supply current of ring, doubler, output buffer and spine (the deck's one supply)
  averaged over each window. tt 25 C, plain wires, 3 ps, 0.17-0.22 CPU minutes a run. As committed:
  5.0202 / 1.7505 / 1.0169 GHz (VCTRL 0.4912 / 0.3309 / 0.2098 V), 1209 / 705 / 554 uA.

## Attempt 1: the tap buffers' first inverter at twice its fins

tapbuf N1, N2 16 -> 32 fins (l = 20n, lvt), the output inverter kept at 8 + 8 (fanout 4): the tap
buffers' offsets fall by 1/sqrt(2). Every ring node carries 16 more fins.

- oscmm at tt (runs altp-1b and altp-1; 2.22 and 2.34 CPU minutes): 4.907 ps (seed 18, falls -4.91,
  rises -2.27), mean 2.189, sigma 1.111 ps; with doubled wires 4.870 ps (seed 18), mean 2.276, sigma
  1.076, rms 1.95 / 2.07 ps (as committed, oscmm-01: 5.856 ps, rms 2.11 / 2.36). The rms falls by 6 %
  (rises) and 13 % (falls), against the 9-11 % that removing half of the tap buffers' 33-41 % share of the variance
  gives. Seeds over 4 ps: 18 alone; over 3 ps: 3, 7, 15, 18, 19.
- The ring: 4.5428 / 1.6620 / 0.9819 GHz, -9.5 / -5.1 / -3.4 %; supply +2.4 / +6.7 / +9.3 %. The
  calibrated band for 2.0 GHz moves from 19 to 20 (21 with doubled wires); Kvco at 2.0 GHz 4.161 GHz/V
  against 4.246. The top band losing 9.5 % takes the range_high and band-plan margins (R6) with it.
- Not taken: it misses 4 ps and moves the bands by up to 9.5 %.

## Attempt 2: which devices of the ring stage, then their sizing

By group, as oscmm-02 did by cell: each seed again with the offsets of one device group of the four
vco_stage copies kept and every other device's set to 0 (the same draws; runs altp-2pair, altp-2keep,
2.09 and 2.06 CPU minutes):

| offsets in | rms rise / fall | worst (seed) |
|---|---|---|
| input pair N1-N4, four stages | 1.69 / 1.17 ps | 3.07 ps (3) |
| keepers N5-N8, four stages | 0.23 / 0.19 ps | 0.47 ps (18) |
| the four vco_stage (oscmm-02, fee9289) | 1.70 / 1.20 ps | - |

The input pair sets the stage's whole share; the keepers read at the 3 ps step's floor (+-0.2 ps,
oscmm-01). The footer, header and bank switches were not run by themselves (their share is what is
left, within the floor).

The sizing: N1-N4 32 -> 64 fins (l = 40n), keepers kept at 16 fins (run altp-2, 2.40 CPU minutes).

- oscmm at tt: 5.878 ps (seed 18, falls), mean 2.237, sigma 1.365 ps, rms 1.85 / 2.27 ps: no gain
  on the worst seed.
- Cause, by group again with the sized pair (runs altp-2s-pair, altp-2s-tap; and the tap buffers
  alone as committed, altp-2tap): the pair's own share falls as planned, rms 1.69 / 1.17 -> 1.26 /
  0.93 ps (x0.74 / x0.79), but the tap buffers' grows, 1.22 / 1.08 -> 1.45 / 1.30 ps (x1.19 / x1.20;
  seed 18's falls -3.21 -> -3.85 ps). The ring node's slope at VDD/2 (R1P, nominal ring at 2.0 GHz,
  altp-slew) falls from 6.1 / 6.9 mV/ps (rise / fall) to 5.2 / 5.8 mV/ps: the wider pair loads the
  node, the band for 2.0 GHz moves down (19 -> 18) and its edges are slower where the tap buffers
  sample them, so each millivolt of the buffers' offset costs more time. (Attempt 1's node: 5.6 / 6.7
  mV/ps.)
- The ring: 4.9878 / 1.8282 / 1.0920 GHz, -0.7 / +4.4 / +7.4 % (the low bands speed up; why was not
  run); supply +17.6 / +12.1 / +15.1 %; Kvco at 2.0 GHz
  4.822 GHz/V (+13.6 %).
- Not taken: no gain, and the bands, Kvco and power move.

## Attempt 3: a duty trim on I and Q (a bound)

- The trim: code c of a pair adds +c x 2 mV to the threshold offset (DELVTRAND) of N1, the nmos of the
  first inverter, of its P tap buffer (IP or QP) and -c x 2 mV to its N buffer's (IN or QN): an ideal
  trim with no load of its own. On the nominal ring (tt) one code moves the fall-to-fall alternate
  period by 0.824 ps (I) and the rise-to-rise by 0.513 ps (Q), and the comparators' averages by 0.924
  mV (I) and 0.910 mV (Q). The same with a real device (run altp-3fin): one fin of nmos_lvt
  (l = 20n, source at VSS, switch not modelled) in parallel with IP's N1 moves the falls by +0.86 ps
  (1.05 codes), one fin at l = 40n by +0.47 ps.
- The comparator: an ideal one (no offset) on RC-averaged I and Q, read as the mean of v(IP) - v(IN)
  and of v(QP) - v(QN) over the run's whole ring cycles after 2.2 ns (CK rising edge to CK rising
  edge, 4 cycles, resampled at 0.05 ps). The code: from the code-0 reading and the nominal's slope,
  rounded; then once more from the reading at that code (a seed stops where the next move is 0 or
  returns to a code already run); at most 3 runs a seed. A seed's residual is the bench's reading at
  the last code.
- Runs (scratch script, not kept; out of the bench's own functions: calibrate, first_vctrl,
  seed_deck, read_seed): tt plain wires altp-3 (43 seed runs and the nominal at codes 0 and 8, 4.08
  CPU minutes); the same with the code set to null the output's own alternation directly (an ideal
  detector on the spine, altp-3d, 44 runs, 3.87 CPU minutes).

| | worst of 20 (seed) | mean / sigma | rms rise / fall | codes used, I / Q |
|---|---|---|---|---|
| untrimmed (the code-0 runs: the bench's figures) | 5.915 ps (18) | 2.382 / 1.350 ps | 2.06 / 2.30 ps | - |
| comparator on RC-averaged I and Q | 2.112 ps (3) | 0.989 / 0.488 ps | 0.85 / 0.95 ps | -3..+9 / -5..+6 |
| detector on the output's alternation | 0.411 ps (1) | 0.228 / 0.101 ps | 0.15 / 0.23 ps | -3..+7 / -7..+8 |

Every seed's signed rise / fall error (ps), the comparators' averages at code 0 (mV) and the codes:

| seed | untrimmed | comparators I / Q at code 0 | code I / Q | trimmed | comparators at the code | detector's code | trimmed so |
|---|---|---|---|---|---|---|---|
| 1 | -1.68 / -0.46 | -1.67 / -0.64 | +2 / +1 | -1.18 / +1.31 | +0.39 / +0.08 | +1 / +3 | -0.16 / +0.41 |
| 2 | +3.21 / +1.54 | +0.88 / +4.05 | -1 / -5 | +0.91 / +0.59 | -0.22 / -0.28 | -2 / -7 | -0.03 / -0.24 |
| 3 | -3.52 / -0.46 | -2.49 / -5.25 | +3 / +6 | -0.81 / +2.11 | +0.29 / +0.14 | +0 / +8 | +0.04 / -0.34 |
| 4 | -1.41 / +1.33 | +0.54 / -1.83 | -1 / +2 | -0.40 / +0.48 | -0.39 / +0.15 | -2 / +3 | +0.07 / -0.34 |
| 5 | -1.99 / -1.98 | -2.63 / -1.48 | +3 / +2 | -1.26 / +0.58 | +0.22 / +0.38 | +2 / +4 | -0.18 / -0.17 |
| 6 | -1.38 / +0.59 | -0.03 / -2.43 | +0 / +3 | +0.12 / +0.61 | -0.05 / +0.33 | -1 / +3 | +0.14 / -0.17 |
| 7 | -4.00 / -2.08 | -1.37 / -5.42 | +1 / +6 | -0.85 / -1.19 | -0.39 / -0.03 | +3 / +8 | +0.16 / +0.41 |
| 8 | +0.02 / +0.10 | -0.36 / -0.45 | 0 / 0 | +0.02 / +0.10 | -0.36 / -0.45 | 0 / 0 | +0.02 / +0.10 |
| 9 | +2.86 / -3.22 | -2.11 / +2.96 | +3 / -3 | +1.26 / -0.90 | +0.56 / +0.19 | +4 / -5 | +0.20 / -0.11 |
| 10 | -0.90 / +0.09 | +1.11 / +0.57 | -1 / +0 | -0.89 / -0.67 | +0.25 / +0.49 | +0 / +2 | +0.21 / +0.13 |
| 11 | +1.95 / -1.04 | -1.15 / +2.19 | +1 / -2 | +0.89 / -0.32 | -0.41 / +0.39 | +1 / -4 | -0.20 / -0.33 |
| 12 | -1.28 / -1.48 | -1.62 / -1.06 | +2 / +1 | -0.81 / +0.09 | +0.26 / -0.31 | +2 / +3 | +0.21 / +0.16 |
| 13 | -0.11 / +2.10 | +2.68 / -0.29 | -3 / +0 | -0.12 / -0.22 | -0.17 / -0.22 | -3 / +0 | -0.12 / -0.22 |
| 14 | +0.61 / +2.54 | +1.50 / +0.46 | -2 / +0 | +0.74 / +0.76 | -0.41 / +0.58 | -3 / -2 | -0.29 / -0.06 |
| 15 | +2.20 / -4.05 | -5.60 / +2.60 | +6 / -3 | +0.69 / +1.08 | -0.14 / -0.18 | +5 / -4 | +0.16 / +0.19 |
| 16 | +2.02 / +1.57 | +0.41 / +1.84 | +0 / -2 | +1.10 / +1.54 | +0.26 / +0.07 | -2 / -4 | +0.16 / -0.24 |
| 17 | +1.26 / -0.63 | -0.83 / +1.24 | +1 / -1 | +0.79 / +0.15 | +0.04 / +0.37 | +1 / -3 | -0.10 / +0.13 |
| 18 | -2.34 / -5.92 | -8.16 / -3.79 | +9 / +4 | -0.42 / +1.61 | +0.05 / -0.28 | +7 / +5 | +0.05 / -0.04 |
| 19 | -1.63 / -3.34 | -4.80 / -3.64 | +5 / +4 | +0.57 / +0.54 | -0.12 / -0.09 | +4 / +3 | +0.02 / -0.23 |
| 20 | -1.49 / -1.58 | -2.40 / -0.30 | +3 / +0 | -1.40 / +0.79 | +0.18 / -0.19 | +2 / +3 | +0.07 / +0.04 |

The same comparator trim elsewhere (each with its own nominal slope and tune run; untrimmed figures
reproduce the bench's, oscmm-01):

| run | point | slope a code: falls / rises, comparators I / Q | untrimmed worst (seed), rms rise / fall | trimmed worst (seed) | mean / sigma | rms rise / fall | codes I / Q | seed runs | cpu_min |
|---|---|---|---|---|---|---|---|---|---|
| altp-3w2 | tt, doubled wires (cw 0.3 fF, cspine 100 fF) | 0.805 / 0.508 ps, 0.910 / 0.878 mV | 5.856 ps (18), 2.11 / 2.36 | 2.304 ps (3) | 1.142 / 0.527 ps | 0.98 / 1.05 ps | -3..+9 / -4..+6 | 44 | 4.71 |
| altp-3ss | ss 125 C (0.665 V, kr = kc = 1.2), band 25 | 0.904 / 0.520 ps, 0.949 / 0.943 mV | 6.223 ps (18), 2.24 / 2.53 | 1.897 ps (1) | 1.205 / 0.497 ps | 1.03 / 1.08 ps | -3..+9 / -4..+6 | 41 | 4.07 |
| altp-3f | tt, real trim units: code c = c fins of nmos_lvt (l = 20n) in parallel with N1 of the P buffer (c > 0) or the N buffer (c < 0), source at VSS, each unit with its own offset (15 mV / sqrt(c), a generator of its own, seed + 1000); switch not modelled | 0.750 / 0.753 ps, 0.912 / 0.929 mV | 5.915 ps (18), 2.06 / 2.30 | 2.194 ps (3) | 0.896 / 0.546 ps | 0.72 / 0.89 ps | -2..+8 / -4..+5 | 51 | 5.42 |

With real units a fin moves Q's rises as much as I's falls (0.75 ps): the unit's gate also loads its
ring node (the ring slows 0.4 % at codes +8 / +8), which moves the node's edges as well as the buffer's
threshold. The comparator trim stays at 1.9-2.3 ps worst in all four runs.

What it shows:
- The trim as an actuator reaches any seed: nulling the output's own alternation leaves 0.41 ps,
  half a code (0.82 / 2). A comparator on RC-averaged I and Q leaves 2.11 ps at tt, under the 4 ps
  row and the plan's 3 ps target. Its codes differ from the output-nulling ones by up to 3 (I of
  seed 3; Q by 2 in seeds 1, 2, 3, 7, 9, 16, 17): the average of a tap pair weighs both edges of
  each tap, while the doubler uses one edge of each (I's rising edges make the spine's falls, Q's falling edges its
  rises, dbl-01), and the doubler and output buffer's own offsets (4-8 % of the variance,
  oscmm-02) are outside what the comparators see.
- The comparator's own offset enters one for one: 1 mV of it moves the code by about one and the
  error by 0.89 ps (I, falls) or 0.56 ps (Q, rises). With 2.11 ps left at tt, an offset under about
  2 mV keeps 4 ps (2.11 + 1.78 = 3.89 ps); with doubled wires (2.30 ps left) about 1.9 mV. A plain pair of n fins has a sigma of 15 x sqrt(2 / n) mV (5.3 mV at
  16 fins), so the comparator needs its offset taken out: e.g. two readings with the inputs swapped,
  the code from their midpoint (the logic can do it), or auto-zeroing.
- Step and range: 2 mV of N1's threshold (0.82 ps of I's alternation, 0.51 ps of Q's) a code; the 20
  seeds used -3..+9. A range of +-15 codes (5 bits with sign, +-30 mV) covers the 20 seeds with room
  and the 100 seeds' worst (seed 32, rises +4.6 ps: about 9 codes of Q). Built from 1-fin lvt units
  (0.75-0.86 ps a fin), a 4-bit bank of 15 fins on each P and N buffer of I and Q. The bank's units
  load their ring node whether on or off (ring runs, 15 fins of nmos_lvt, l = 20n, a unit off as a
  1 Gohm switch): on all eight tap buffers with the switch between the unit's drain and M, source at
  VSS (altp-ring-3b), the bands move -3.4 / -1.7 / -1.1 % (band 31 tap 7 / 15 tap 3 / 0 tap 0); with
  the switch at the source (altp-ring-3c) -4.1 / -2.3 / -1.6 %; drain-switched on the four I and Q
  buffers only (altp-ring-3d) -1.7 / -0.9 / -0.6 %, supply +0.7 % at band 31. The last keeps each
  stage's two nodes equal (stages 1 and 3 against 2 and 4, so I and Q stay in quadrature); the nominal
  ring's alternate period with it was not run. A unit with drain and source both open (altp-ring-3)
  moved no band, but it is not a circuit that can switch.
  Q's step is the smaller (0.51 against 0.82 ps a code): the spine's rises come from Q's falling
  edges (dbl-01), which N1's threshold moves less, by these slopes. A trim on N2 (the pmos) for Q was
  not run.

## Met on the way

- The bench leans on kvco.RECORDED for its band and tune-window periods: with attempt 1's slower
  ring, the plain tt point stopped in its tune run ("only 2 ring periods in 2.500..3.101 ns: the
  window is short") after moving from the recorded band 19 to 20; the _w2 point moved 19 -> 20 -> 21
  and ran. The scratch copies then ran with RECORDED off (the bench's own search run picks the band),
  which ran at every point. A cell change that moves the ring must re-record kvco.RECORDED before
  oscmm runs on it.

## CPU

| run | what | cpu_min |
|---|---|---|
| altp-1 (_w2 point; the plain point stopped, above) | attempt 1 | 2.34 |
| altp-1b | attempt 1, plain point, search run | 2.22 |
| altp-2pair / altp-2keep | stage groups, as committed | 2.09 / 2.06 |
| altp-2 | attempt 2, search run | 2.40 |
| altp-2s-pair / altp-2s-tap / altp-2tap | groups with the sized pair; tap buffers as committed | 1.92 / 2.05 / 1.85 |
| altp-3 / altp-3d | attempt 3, comparator / output detector | 4.08 / 3.87 |
| altp-3w2 / altp-3ss / altp-3f | attempt 3 with doubled wires, at ss 125 C, with real units | 4.71 / 4.07 / 5.42 |
| altp-ring-0..3, 3b, 3c, 3d; altp-3fin; altp-slew | 7 ring runs (0.17-0.25 each), 2 real-fin runs, 3 slope runs | about 2 |

## Not done

- Nothing is committed into cells/; the sign-off's rows and CPU do not change.
- The trim is not built: no comparator, trim cells, logic or ports; the comparator is ideal, the
  switches in series with the trim units are not modelled, RC averaging is a mean over 4 ring cycles.
- Attempts 1 and 2 ran at tt only (attempt 1 also with doubled wires); the trim bound at tt, at tt
  with doubled wires and at ss 125 C; not at ff, not at ss with doubled wires, not at 100 seeds.
- Attempt 2's footer, header and bank-switch offsets were not run as their own group; no other
  sizing of the pair (or of pair and tap buffers together, which would need the fixed load cut to
  hold the bands) was run.
