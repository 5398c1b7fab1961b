# cp: the code range sat above the loop's gain at every corner

Case (design review F1): with Icp = Iu*(16+T) the pump gave 24 uA at T = 0 (tt), while the ring's
Kvco/N of 260-510 MHz/V (ss-ff, first cut) asks 9.8-19.2 uA for the target loop gain
Icp*Kvco/N = 5 mA*MHz/V. The trim law can only add codes, so it sat at T = 0 at every corner and the
bandwidth came out 17 MHz (tt) to 22 MHz (ff), over the 14 MHz row.

Cause: B = 16 and a code step of Iu were set for the plan's Kvco/N of 125 MHz/V.

## Arithmetic

Target G = Icp*Kvco/N = 5 mA*MHz/V, so Icp = G/(Kvco/N):

| case | Kvco/N | Icp for G |
|---|---|---|
| fastest: ff, -40 C, N = 8, kr = 0.8 | 510 MHz/V | 9.8 uA |
| tt, N = 10 | 390 MHz/V | 12.8 uA |
| slowest: ss, 125 C, N = 12, kr = 1.2 | 260 MHz/V | 19.2 uA |

The law B+T = round(K*N/dc) sees only the gain count dc = Kvco*(V_hi - V_lo)*128 ns, with
V_hi - V_lo = 0.4*VDD; K is set at tt. So the code it picks at a corner is the tt code times
(Kvco/N)_tt*VDD_tt / ((Kvco/N)*VDD): x 390/510 * 0.700/0.735 = x 0.728 at the fast case and
x 390/260 * 0.700/0.665 = x 1.579 at the slow one (the VDD term, from the count's tap span, widens the
spread by 5 % each way; without it x 0.765 and x 1.5).

With the tt code at B+15, the spare at each end (T from 2 to 29) is:

- slow end: 1.579*(B+15) <= B+29, so B <= 7.6; the codes left above it are 5.3 - 0.58*B.
- fast end: 0.728*(B+15) >= B+2, so B <= 32; this end always has room.

The slow end binds, and a small B leaves the most room there. B = 0 would leave T = 0 with no current
(a dead code). B = 2 with a step of 12.8 uA/17 = 0.75 uA = Iu/2 gives the tt code 17 (T = 15): the
base is one leg like T1's, and the half unit is a 1:2 output mirror, so the unit legs keep the bias
cell's unit device (nmos_lvt l=80n nfin=2, 1.5 uA). So Icp = (Iu/2)*(2+T).

## The change (cells/cp.sch)

- NTB 2 units (nfin 4) with its own always-on drain switch NSB, the same as T1's, so B's units carry
  what T's do (without it B measured 2.18 units at tt, deck `dc`; with it 2.14).
- The diode PB doubled to 128 fins (31 + 97) with the outputs, twins and replica unchanged (64, 64,
  16 fins): Icp = Iref/2. Every mirror device now runs at Icp/64 per fin, 0.2 uA/fin at T = 15,
  against 0.375-1.1 before, which leaves the x4 outputs saturated at the rails (pending row
  cp-boost).
- BOOST keeps 31 of the 128 diode fins (x128/31/2 = x4.13 on paper): with 32 the measured gain was
  x3.85-3.87 at tt, T = 15 (deck `dc`), the diode's Vsd rising with its density; 31 brings it to
  x3.93-3.95.
- The amplifier's tail is a copy of Icp/16 from PB (NPT into the diode NTD, mirrored by NAT), not
  one fixed Iu from NB with three more for BOOST: at Icp = 1.6-25 uA a fixed tail would have put the
  replica loop's unity gain above the replica node's pole at low codes, and its range too small at
  high ones (reasoned from the first cut's estimates, not run). With the tail in ratio, the loop
  keeps the first cut's T = 0 ratios at every code and BOOST scales it with the rest (NAT3 and its
  switch are gone).

## Attempts

1. B = 2, diode 32 + 96 fins, base leg without a switch (deck `dc`, tt, ss, ff, T = 0, 15, 31, BOOST
   off and on): Icp 1.64 / 13.04 / 24.94 uA at tt, tap 4; UP - DN within 2.0 % (ss, T = 0) and 0.9 %
   elsewhere unboosted; BOOST x3.85-3.87 at tt, T = 15, x3.53-3.81 at ss. Kept, with the two
   changes below.
2. 31 + 97 fins and the base leg's switch: the figures below.

Weighed and not run: a 1:1 mirror with half-unit legs (1-fin legs from NB: twice the legs' relative
threshold mismatch), and a diode of 64 fins with 32-fin outputs (twice the density, so a faster
replica loop, but BOOST at 1.6 uA/fin at T = 15 where the first cut lost its x4, and half the area
for flicker).

## Measured

Runs: scratch block decks, not committed. `tr`: bias cell (EN ramped at 3 ns after a 2 ns supply
ramp) + cp; OUT held at each tap k = 0..7 ((0.30 + 0.40*k/7)*VDD) by a source through 200 ohm onto
10 pF and sensed by a 0 V source; UP, DN, then both pulsed, 2 ns in 4 ns, four pulses each, 30 ps
edges through 500 ohm and 1 fF; currents are the mean over 0.8-1.8 ns of pulses 2-4, less the idle
current before the burst. `dc`: the same bias + two pumps held on (.dc over OUT). `bt`: DN held on at
tap 4, BOOST up at 250 ns and down at 500 ns, OUT stepped to tap 7 and to tap 0. `nz`: .noise of
OUT's short-circuit current with UP and DN held on at tap 4 (sparse solver). ngspice 45, BSIM-CMG
through OSDI, trap, maximum step 4 ps (10 ps where it ran: the 10 ps runs stalled at some edges and
were rerun at 4 ps). Corners tt (7nm_TT, 0.700 V, 25 C, kr = kc = 1), ss (7nm_SS, 0.665 V, 125 C,
1.2), ff (7nm_FF, 0.735 V, -40 C, 0.8), cw = 0.15 fF. CPU: `tr` 2.0-10.3 minutes a run (18 runs,
about 103 minutes), `bt` 0.43-0.48, `dc` and `nz` seconds.

### Pump current (mean of UP and DN, taps 0..7; deck `tr`, ff T = 0 from `dc`)

| corner | T = 0 | T = 15 | T = 31 | step (I31 - I0)/31, tap 4 | base I0/step | u in Icp = u*(2+T), tap 4 (taps 0..7) |
|---|---|---|---|---|---|---|
| tt | 1.56-1.67 uA | 12.72-13.33 | 24.30-25.42 | 0.752 uA | 2.14 | **0.758 uA** (0.739-0.773) |
| ss | 1.31-1.40 | 10.08-10.61 | 19.08-20.15 | 0.593 | 2.28 | **0.601** (0.582-0.614) |
| ff | 1.98-2.16 (dc) | 16.42-17.22 | 31.48-32.81 | 0.971 | 2.12 | **0.978** (0.957-0.998) |

The base is a little over 2 units (2.1-2.3): at T = 0 the diode runs at its lowest density, PB sits
highest and the legs have the most drain voltage; at ss the five off legs' slvt drain switches also
leak into PB. The ss/tt and ff/tt units, 0.79 and 1.29, are Iu = V/R moving as 1/kr (0.83, 1.25)
and with the corner.

### The law's codes (K from u_tt = 0.758 uA, B = 2)

| case | Kvco/N | B+T = G*0.700/(u_tt*(Kvco/N)*VDD) | T | spare | Icp there (tr, taps 0..7) | trimmed gain / target |
|---|---|---|---|---|---|---|
| tt, N = 10 | 390 MHz/V | 16.9 -> 17 | 15 | 13 / 14 | 12.72-13.33 uA | 0.99-1.04 |
| fastest: ff, -40 C, N = 8, kr = 0.8 | 510 | 12.3 -> 12 | 10 | 8 below T = 2 | 11.64-12.28 (T = 10) | 1.19-1.25 |
| slowest: ss, 125 C, N = 12, kr = 1.2 | 260 | 26.7 -> 27 | 25 | 4 above T = 29 | 15.17-15.99 at T = 24, about +0.6 at 25 | 0.79-0.83 at T = 24, ~0.85 at 25 |

Without the VDD term of the count the extremes are T = 11 and 23. With the unit taken as I15/17
(0.767 uA) the slow case rounds to T = 24. The trimmed gain spreads +19..+25 % (ff) and -15..-21 % (ss) about the target:
the law does not see Iu = V/R (ff Iu is 1.29 of tt's, ss 0.79) and the count's tap span scales with
VDD; that spread belongs to the model's corners (kr crossed), not to the code range.

### UP/DN match over taps 0..7 (Iup - Idn)/mean (deck `tr`)

Both on (the raw current is Iup - Idn, no switch off; the reset overlap in lock), and UP alone against
DN alone, each less its idle current:

| corner, T | both on | UP alone vs DN alone |
|---|---|---|
| tt 0 / 15 / 31 | -0.70..-0.01 / -0.54..+0.14 / -0.50..+0.20 % | -0.77..-0.04 / -0.47..+0.21 / -0.54..+0.24 % |
| ss 0 / 15 / 24 / 31 | -1.33..-0.47 / -0.99..+0.11 / -1.04..+0.19 / -1.10..+0.26 | -3.97..-2.96 / -1.37..-0.27 / -1.36..-0.05 / -1.43..+0.08 |
| ff 10 / 15 / 31 | -0.40..+0.10 / -0.37..+0.10 / -0.34..+0.12 | -0.35..+0.09 / -0.24..+0.13 / -0.11..+0.37 |
| BOOST: tt 0 / 15 / 31 | -0.52..+0.14 / -0.64..+0.37 / -1.25..+0.81 | -0.25..+0.35 / -0.76..+0.68 / -2.58..+1.32 |
| BOOST: ss 0 / 15 / 24 / 31 | -0.96..-0.02 / -1.70..+0.65 / -2.74..+1.16 / -3.84..+1.71 | -1.69..-0.71 / -2.16..+0.78 / -3.93..+1.41 / -5.72..+2.14 |
| BOOST: ff 10 | -0.32..+0.17 | +0.33..+1.02 |

First cut: within 3.6 % unboosted and up to +19 % boosted (ss, T = 31). The worst unboosted case is
ss at T = 0, where the separate measure's -3..-4 % is mostly the off switches' leakage (below); the
both-on figure is -1.3 %. Only ss, T = 31 with BOOST (69-76 uA, a code the law does not reach at ss)
exceeds 5 %, by 0.7 % at tap 7 in the separate measure.

### BOOST (deck `tr`, Icp with BOOST over Icp without, taps 0..7)

| corner | T = 0 | law code | T = 15 | T = 31 |
|---|---|---|---|---|
| tt | x3.97-4.04 | x3.93-3.95 (15) | x3.93-3.95 | x3.79-3.88 |
| ss | x3.80-3.84 | x3.71-3.84 (24) | x3.82-3.89 | x3.61-3.79 |
| ff | x3.96-4.06 (dc) | x3.94-3.99 (10) | not run | not run |

First cut: x2.4-3.8. DN held on at tap 4 (deck `bt`): x3.96 tt (T = 15), x3.84 ss (T = 24), x4.00 ff
(T = 10). The shortfall left is at V_hi at ss, the UP devices' headroom at 4x.

### Replica loop speed (deck `bt`, DN within 2 % of its final current)

| | after EN | BOOST up | BOOST down | R - OUT 10 ns after OUT steps tap 4 -> 7 (settled) |
|---|---|---|---|---|
| tt, T = 15 | 100 ns | 12.9 ns | 30.1 ns | -10.5 mV (-10.5) |
| ss, T = 24 | 99 | 20.9 | 42.0 | -16.7 (-15.6) |
| ff, T = 10 | 87 | 8.3 | 20.2 | -9.0 (-9.0) |
| first cut, T = 0 (24 uA): tt / ss / ff | 61 / 86 / 40 | 11.0 / 22.3 / 5.7 | 21.6 / 39.1 / 11.9 | -10.0 / -17.4 / -7.6 |

At the law's codes the loop is as fast as the first cut at ss and 1.4-1.7x slower at tt and ff. At
T = 0 (1.6 uA, a code the law reaches only if Kvco/N doubled) the start took 450-540 ns at tt and
about 540 ns at ss (NG charged by Icp/8 = 0.2 uA into 1 pF): `tr` started its T = 0 runs at 900 ns for that reason.

### Noise (deck `nz`, UP and DN held on at tap 4; BSIM-CMG default flicker, the kit's cards have none)

| | Icp | S_i at 1 MHz | S_i/Icp^2 at 1 MHz |
|---|---|---|---|
| tt, T = 15 | 13.0 uA | 2.97e-23 A^2/Hz | -127.6 dB/Hz |
| tt, first cut T = 0 | 24.5 | 4.91e-23 | -130.9 |
| ss, T = 24 | 15.7 | 3.43e-23 | -128.5 |
| ss, first cut T = 0 | 19.6 | 4.06e-23 | -129.8 |

The pump's noise relative to its current rises 3.3 dB at tt and 1.3 dB at ss. A hand estimate at ss
(reset overlap 73 ps of 4 ns, Icp 15.7 uA, x24 to 6 GHz, flat to ~14 MHz of noise bandwidth) gives
about 0.76 ps rms against 0.65 ps for the first cut, inside the cp + bias budget of 1.2 ps; the
model's jitter row, with the model bench's cp_current, is the judge.

## Not met, and not done

- Leakage at ss, 125 C: with both switches off the pump sources 35-45 nA into OUT (the off UP source
  switches, pmos_lvt l=20n 16 fins, leak 67 nA; the DN ones 27 nA), the same as the first cut (deck
  `idle`, .op: 41.6 nA first cut, 39.8 nA now). Against the ss law code's 16 uA it asks a static
  offset of about 10 ps a cycle (first cut: 8 ps at 20 uA) of the 20 ps static-phase row. Not changed:
  rvt source switches (with the always-on ones to match) would cut it, not tried.
- Random mismatch (DELVTRAND) of the mirror pairs was not run; the units now run at 0.2 uA/fin,
  deeper in weak inversion, where a given threshold offset moves the current more.
- Not run: the closed loop with the new range, the pump with the PFD, supply ramps.
