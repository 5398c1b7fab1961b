# lpf: R 2.5k, C1 75p, C2 1.25p, and the preset within 20 REF cycles on 91 pF

Case: the filter goes from R 10k, C1 25p, C2 1p to R 2.5k (two 1.25k halves), C1 75p, C2 1.25p
with the pump at about 4x its current (design review G2, H1: third pole 52 MHz, tail R*C1 188 ns;
`python3 -m model.loop --icp 52e-6 --r 2500 --c1 75e-12 --c2 1.25e-12 --kvco 4.7e9 --n 12` gives
10.29 MHz, 0.68 dB, 75 deg; at 40 uA 7.85 MHz, 0.84 dB). On the landed switches and buffer the
preset of C1 + C2 (76 pF x kc, 91 pF at kc = 1.2) missed its 80 ns (review H3): at ss 125 C, 0 V to
tap 0 took 83.9 ns and tap 0 to 7 did not settle within 120 ns (scratch deck below, run `base`).

Cause: once VPRE is at its tap, C1 (node X) follows it through the PRE switch with tau = Ron*C1.
The landed switch (lvt 48 + 48 fins) is 0.2-0.3 k at ss, tau 20-30 ns on 91 pF, and 2 mV of a
0.27 V step needs 4.9 tau. Ron is worst at the middle taps, where at 0.665 V neither device of the
switch has more than ~0.33 V of gate drive, and worst of all at ss -40 C.

Fix (cells/lpf.sch; the buffer's output stage in bias-14):

| device | was | now | why |
|---|---|---|---|
| R1, R2 | 5k | 1.25k | R 2.5k |
| C1 / C2 | 25p / 1p | 75p / 1.25p | |
| PRE switch into X (N5 / N6) | lvt 48 / 48 | rvt 192 / lvt 160 | <= 140 ohm over 0.3-0.7 VDD at every corner (62-139 ohm at ss -40 C, 65-109 at ss 125 C) |
| PRE switch into VCTRL (N3 / N4) | lvt 16 / 16 | rvt 16 / lvt 16 | <= 1.5 k; C2 settles on its own switch, not only through R |
| GEAR switch (N1 / N2) | slvt 4 / 4 | slvt 96 / 96 | 38-105 ohm over 0.3-0.7 VDD at every corner against R2's 1.25k (ss worst) |
| PREB, GEARB inverters | 2, 1 fins | 6, 4 fins | the larger PMOS gates |

Ron figures: DC sweeps of one-fin devices (V at both ends, 1 mV across), scaled by the fins.

Leakage of the open switches into the filter (the hazard). With PRE low the bias's buffer is off
and VPRE floats where its output devices' leakages balance (0.01-0.46 V over the corners, bias-14),
at or under the middle taps, so the open nmos leaks at every tap with Vgs = -VPRE and the open pmos
only near tap 7 (Vsg = -0.3 VDD). Per fin at ff 125 C, 0.665 V, -0.18 V of gate: lvt 27 pA, rvt
6 pA, slvt 149 pA; so the nmos into X is rvt, the pmos lvt (rvt nmos loses only the middle taps,
where the lvt pmos conducts). Operating points, bias on (PRE, GEAR low), lpf's R and C removed and
VCTRL, M, X held at each tap; nA drawn out of the filter (negative: pushed into it), taps 0..7:

| point | idle VPRE | this lpf | landed lpf and bias |
|---|---|---|---|
| ff 125 C, 0.665 V | 0.22 V | -0.12 .. +2.16 (taps 0-6), **+5.13 at tap 7** | +0.73 .. +3.24 |
| ss 125 C, 0.665 V | 0.42 V | -0.79 .. +2.08 | -0.39 .. +0.87 |
| tt | 0.03 V | +0.52 .. +1.33 | +1.15 .. +1.40 |
| ff -40 C, 0.735 V | 0.01 V | +0.05 .. +1.16 | +0.08 .. +0.28 |
| tt 125 C / ss 125 C 0.735 V / ff 125 C 0.735 V | 0.31 / 0.46 / 0.26 V | up to +3.02 / +1.66 / +3.58 | |

At ff 125 C, tap 7: X 4.53 nA (mostly the lvt pmos), VCTRL 0.42, M (GEAR's gate leakage) 0.17.
Against the pump's 37 nA budget and a 40 uA pump, 5.1 nA is 0.5 ps of static phase.

## Preset settling

Model bench (`signoff sim signoff/kilnpll.toml model --corner C`, cells of commit d5b2594, which
the branch's rebase made 3429c9e; the crossings with `--at temp, vdd, kr, kc` and cw, cspine at
their plain values so the point runs once). Worst of VCTRL and X to 2 mV of VPRE's tap, from EN
(from0) or the SEL edge (tap), ns; the limit is 80 (20 REF cycles):

| point | preset_from0_ns | preset_tap_ns | run's cpu_min (preset part) |
|---|---|---|---|
| tt | 30.13 | 26.35 | 2.66 (0.28) |
| tt, doubled wires | 30.15 | 26.48 | 2.11 (0.13) |
| ss 125 C, 0.665 V, kc 1.2 | 53.55 | 47.58 | 1.80 (0.14) |
| ss, doubled wires | 53.65 | 47.78 | 1.78 (0.12) |
| ff -40 C, 0.735 V, kc 0.8 | 16.43 | 14.00 | 2.73 (0.27) |
| ff, doubled wires | 16.48 | 14.10 | 2.72 (0.26) |
| crossing ss -40 C, 0.665 V, kr = kc 0.8 | 41.36 | 30.26 | 5.33 |
| crossing ff 125 C, 0.665 V, kr = kc 1.2 | 32.53 | 28.30 | 2.11 |

The model's preset count stays at its 20-cycle floor at every point (preset_cycles_from0/tap 20).
The other figures of these runs used the first pump's current and are not this note's.

Scratch deck (build/scr, not a bench: the preset run's stimulus with four bias + lpf + vco_v2i
copies, sequences 0-7-0, 7-0-7, 3-0-4, 4-7-3, and VPRE saved too), X settling in ns:

| point | 0 V to 7 | 0 V to 4 | 0 to 7 | 7 to 0 | 0 to 4 | 7 to 3 |
|---|---|---|---|---|---|---|
| tt | 30.5 | 29.5 | 26.5 | 22.4 | 24.2 | 23.6 |
| ss 125 C, kc 1.2 | **54.1** | 48.0 | 47.9 | 42.1 | 40.2 | 40.7 |
| ff -40 C, kc 0.8 | 16.7 | 16.6 | 14.1 | 11.7 | 13.2 | 12.6 |
| ff 125 C, 0.665 V, kc 1.2 / 0.8 | 32.9 / 22.2 | 28.7 / 19.6 | 28.6 / 19.0 | 25.3 / 16.9 | 23.3 / 15.7 | 23.4 / 15.9 |
| ss -40 C, 0.665 V, kc 1.2 / 0.8 | 46.5 / 31.1 | **62.4** / 42.1 | 40.9 / 27.0 | 37.0 / 24.8 | 54.0 / 36.1 | 52.8 / 35.5 |

At ss -40 C the moves into the middle taps are the slowest (Ron there is 139 ohm against 62 at the
ends), so the preset run (benches/blocks.py) gained a third copy: 0 V to tap 4, 4 to 0, 0 to 3.
VPRE itself is at its tap in 1-27 ns; X sets the rest. When PRE falls, VCTRL and X step by -6 to
-12 uV (tt, ss, ff 125 C, tap 4).

## Attempts (scratch deck, bias output stage x1 = 128 / 40 / 56 fins)

1. The new R and C on the landed switches: ss from0 83.9 ns, tap 0 to 7 unsettled at 120 ns.
2. X switch lvt 192 / 192, output stage x3: 39 ns worst at ss, 35 at ss -40 C; but 2.4-10.4 nA out
   of the filter at ff 125 C, 0.665 V (idle VPRE 0.18 V: both devices leak at tap 7).
3. lvt 128 / 128, output stage x2: 57.7 ns at ss; 1.6-7.2 nA.
4. rvt 160 / lvt 160, VCTRL switch lvt 8: 56.3 ns at ss, 47.9 at ss -40 C (0 and 7 only); 0.4-5.3 nA.
5. Output stage x2.5 with the sink switch at 160 fins: the mid-tap moves at ss -40 C took 66.3 ns
   (bench extended), and idle VPRE fell to 0.12 V at ff 125 C: 3.6-9.7 nA (bias-14).
6. VCTRL switch lvt 8: with the planted C2 slip (12.5p) the preset at ss took 103.8 ns, 4.5 ns from
   the measure's limit (faults-01); rvt / lvt 16 takes 75.6 ns, and costs 0.2 nA at tap 7.

## Not run

The settling and transistor runs of the loop bench with this filter (they need the new pump), the
whole loop, `make crossings`, random offsets, ss -40 C at kc = 1.2 on the bench (scratch only).
