# bias: measured, second cut (complementary buffer, filtered NBV)

The cell as committed: 80 transistors, 16 ideal R and C, a {cw} on each of its 39 nets. Scratch
decks (not benches of the IP): the built netlist with the built lpf on VPRE (C1 40p and C2 1p,
times kc, through the lpf's PRE switches), the built vco_v2i on NBV (VCTRL = the lpf's VCTRL) and
one pump unit on NB; logic pins from sources through 500 ohm and 1 fF with 50 ps edges; supply
ramped from 0 in 0.8 ns, EN at 1.2 ns; trap, 10 ps maximum step (the reference's start at EN
stalls trap at 0.1 ns: bias-09). ngspice 45, BSIM-CMG by OSDI. Corners: tt (0.700 V, 25 C,
kr = kc = 1); ss 0.665 V at -40 C and 125 C (1.2); ff 0.735 V at -40 C and 125 C (0.8); cw 0.15 fF.

## Preset settling (deck `f3`, PRE high from EN; taps 0 from 0 V, 7, 0, 3, 0, 7, 3, 4; 150 ns each)

Time from EN or the SEL edge until the node stays within 2 mV of its level 150 ns later, in ns:
VPRE / VCTRL (C2) / X (C1, the lpf's R-C1 node).

| move | tt | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|
| EN, 0 V to tap 0 | 2.0 / 12.3 / 27.1 | 2.1 / 18.0 / 38.8 | 16.8 / 25.0 / 45.6 | 1.8 / 6.6 / 16.0 | 4.5 / 9.4 / 18.6 |
| tap 0 to 7 | 4.4 / 21.4 / 40.9 | 4.0 / 36.8 / 66.1 | 20.7 / 41.2 / **71.2** | 1.8 / 10.7 / 22.3 | 5.1 / 12.8 / 24.2 |
| tap 7 to 0 | 17.1 / 20.7 / 34.9 | 27.2 / 33.4 / 53.1 | 38.9 / 43.6 / 62.8 | 7.5 / 10.1 / 19.5 | 12.2 / 14.6 / 23.3 |
| tap 0 to 3 | 2.0 / 10.8 / 26.7 | 2.5 / 20.3 / 46.8 | 10.6 / 22.1 / 46.0 | 1.4 / 5.3 / 14.9 | 2.2 / 7.1 / 16.5 |
| tap 3 to 0 | 7.4 / 11.0 / 25.2 | 12.2 / 18.5 / 38.1 | 20.9 / 25.5 / 44.7 | 2.5 / 5.0 / 14.3 | 5.8 / 8.2 / 16.8 |
| tap 7 to 3 | 10.5 / 15.7 / 31.1 | 16.9 / 29.9 / 55.7 | 25.1 / 32.5 / 55.4 | 4.2 / 7.4 / 16.7 | 7.4 / 10.1 / 19.1 |
| tap 3 to 4 | 1.1 / 4.3 / 21.0 | 1.4 / 10.0 / 38.8 | 1.4 / 11.0 / 36.4 | 0.8 / 1.9 / 11.4 | 0.9 / 3.0 / 12.7 |

Worst: 71.2 ns (ss 125 C, tap 0 to 7), under the 80 ns (20 reference cycles). First cut at ss
-40 C: 70.0 / 70.5 / 60.5 ns from 0 V to tap 0 and 71.3 / 71.7 / 63.0 ns from tap 7 to 0. VPRE
itself is there in 2-39 ns; X then follows through the lpf's PRE switch into C1 (0.2-0.9 kohm into
48 pF at ss), which sets most of the rest (bias-08): a wider or lower-threshold switch there is what
would shorten these figures further. Runs of 1.2 us; about 4-6 CPU minutes each.

## VPRE against its tap (deck `opdc`, .op at every tap, PRE high; mV, taps 0..7)

| corner | VPRE - tap |
|---|---|
| tt | -0.20 +0.29 +0.66 +0.87 +0.97 +1.04 +1.11 +1.23 |
| ss -40 C | -0.36 ... +0.54 (f3: -0.35 at tap 0, +0.32 at 3, +0.53 at 7) |
| ss 125 C | -0.42 +0.91 +1.75 +2.23 +2.50 +2.66 +2.80 +3.01 |
| ff 125 C | +0.48 +1.51 +2.11 +2.43 +2.61 +2.75 +2.91 +3.20 |
| ff -40 C | f3: -0.39 at tap 0, +0.43 at 3, +0.77 at 7 |

Systematic, from the output mirrors' drains (B) against their diodes; random offset (15 mV/sqrt(nfin)
on 8-fin pairs and mirrors, no mismatch model in the kit) is not included and was not run.

## Start-up (decks `su`, `f3`, `ringstart`)

- NB within 1 % of its level: 3.8 ns after EN (tt), 3.8 ns (ss -40 C), 4.9 ns (ss 125 C), 3.0 ns
  (ff -40 C), 4.9 ns (ff 125 C). The reference itself is up in about 1 ns; the 4x reference's larger
  gates add ~3 ns.
- NBV (charged through the fast leg while bypassed), with PRE low from EN (the start window alone):
  within 1 mV of its level 18.7 ns after EN (tt), 27.6 ns (ss -40 C), 13.5 ns (ff 125 C); within
  0.2 mV at 22.5, 33.2 and 16.3 ns. With PRE high: within 1 % at 16.2 (tt), 23.4 (ss -40 C), 25.9
  (ss 125 C), 9.9 (ff -40 C), 12.0 ns (ff 125 C). First cut: 0.9-1.1 ns (no filter).
- The start window (RD*CD, then the gate's trip) closes 68 ns (tt), 99 ns (ss -40 C), 44 ns (ff
  125 C) after EN. When it closes with PRE low, NBV steps by -80 uV (tt), 0 (ss -40 C), -145 uV
  (ff 125 C), and NB shows a 0.25 ns glitch of 4-8 mV (the fast leg's gate leaving PG).
- VPRE at its tap from EN: 2.0-16.8 ns (table above).
- The ring from EN with no .ic (bias + spice/vco.spice, band 16, VCTRL = VPRE at tap 3, no lpf): it
  oscillates from the supply ramp; its frequency is within 1 % / 0.2 % of its 70-80 ns value 31.7 /
  38.6 ns after EN at ss -40 C (first cut: 4.6 / 4.6 ns), 25.9 ns to 0.2 % at tt. The NBV filter's
  charge sets this: the ring benches' first dwell of 35 ns is short by a few ns at ss -40 C.
- The ring benches' own deck (benches/ring.py `run`, no divider; band 16 at taps 3, 0, 7, then
  band 31 tap 3; scratch corner files; 7.5 CPU minutes each): every point passes its VCTRL checks
  at tt and at ss -40 C (VCTRL within 0.3 mV of each tap at tt, 0.4 mV at ss -40 C), but the first
  point at ss -40 C reads 1.4466 GHz where the ring settles at 1.4535 GHz (deck `ringstart`): 0.5 %
  low, as NBV is still charging at 33-35 ns. A first dwell of 45 ns covers it.
- Option not taken: a fast leg of 512 units (and 256-fin drain switches) brings NBV within 0.2 mV
  at ss -40 C in 22.9 ns (33.2 now) with NB at 6.7 ns, for another ~380 uA (tt) while PRE is high;
  NS1 at 128 fins gains only 1 ns more and lifts NBV's noise at ff 125 C to 0.48 nV/rtHz.

## Release of PRE (deck `rel`, PRE high from EN, tap 3, PRE falls at 150 ns)

NBV steps -80 uV (tt) and -46 uV (ss -40 C) when NS1 opens; NVD rises by 88 / 57 uV as the fast
leg leaves it (the fast leg's drain switches cost it ~0.1 mV of density match). NBV then sits 100-
180 uV under NVD and creeps to it through RF*CF (0.8 ms); at 31.7 GHz/V that is 3-6 MHz (0.1-0.2 %)
between calibration and lock, which the loop follows.

## Power (deck `rel`, bias cell's own supply current)

- Locked (EN high, PRE low): 18.8 uA, 13.2 uW at tt; 16.1 uA, 10.7 uW at ss -40 C; 22.8 uA at ff
  125 C (16.8 uW). First cut: 4.1 uW at tt. Under the 80 uW.
- PRE high, idle at tap 3: 504 uA at tt (0.35 mW), 381 uA at ss -40 C: the buffer (~120 uA at tt)
  and the fast leg (256 units, ~384 uA at tt), which stays on while PRE is high so that NBV does not
  move when the start window closes during presets.

## Idle output and EN low (deck `idle`, `enop`: .op, PRE low)

- Into the filter with VCTRL and X held at 0.25 / 0.45 V: +1.17 / +1.35 nA (tt), -0.11 / +0.56 nA
  (ss 125 C), +0.37 / +0.87 nA (ff 125 C); the first cut's figures within 0.1 nA (the output stage
  is unchanged, bias-07). Idle VPRE 0.04 V (tt), 0.36 V (ss 125 C), 0.21 V (ff 125 C).
- EN low: 0.22 uA (tt), 2.6 uA (ss 125 C), 5.0 uA (ff 125 C), mostly the fast leg's 512-fin
  devices leaking to the rails (bias-11); NB at 0 V, NBV at 1-15 mV. After EN falls NBV discharges
  through NS1 and NOV with a ~70 ns time constant (tt, deck `enlow`).

## Noise (deck `noise`): bias-11-nbv-noise.md

NBV at 1 MHz: 0.229 nV/rtHz (tt), 0.214 (ss 125 C), 0.430 (ff 125 C); first cut 30.0, 44.6, 38.3.
NB at 1 MHz: 24.4 (tt), 35.4 (ss 125 C), 30.1 (ff 125 C). BSIM-CMG default flicker parameters.

## Not run

Mismatch (random offsets of the pairs and of the fast leg against NVD), sf/fs corners (not in the
kit), the ring benches and the loop with this cell, ss -40 C .noise (.op does not converge with the
supply up), settling with cw = 0.3 fF, SEL changing while PRE rises.
