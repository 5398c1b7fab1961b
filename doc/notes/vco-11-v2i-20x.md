# vco_v2i: the converter at 20x, jitter by source, the ISF deck on sources of its own, NBV's load

Case: design review G1 and H4. With the ring at 4x and vco_v2i at 20x (commit 72d76f6), the model
bench must give jitter <= 4 ps at every corner with vco_v2i's share <= 2 ps and Kvco/f >= 0.8 /V
over taps 3..7 at ss; the ISF deck's two rings must stay in step (vco-10: they parted at 8x); and
the bias's NBV, now loaded by 1760 fins (N1 + N7, l = 80n), must hold a tap step with PRE high
within 2 mV and count or lose the gates' current through its filter resistor RF.

## The ISF deck

The kick deck's two rings shared VCTRL and NBV through 1 kohm each (1 pF, 0.1 pF). Each ring now
has its own sources, R and C; only the supply and the band bits are shared (benches/isf.py, commit
7334590; tests/test_isf_deck.py runs the deck in ngspice on level-1 stand-in cells).

Scratch kick runs on 72d76f6's cells, tt, band 27, VCTRL 0.40 V (the ring at 3.432 GHz against the
deck's 3.0 GHz guess, so the kicks' phases bunch; the same points in both runs), 2 ps step after
stalls at 4 and 3 ps:

| deck | Gamma_rms | Gamma_dc | g_rms (1/C) | largest lead | CPU |
|---|---|---|---|---|---|
| shared VCTRL and NBV | 0.593 | +0.0266 | 4.83e12 | 0.66 ps | 58 s |
| sources of its own | 0.530 | +0.0075 | 4.20e12 | 0.67 ps | 50 s |

Neither run lost step at 20x (a quarter cycle is 73 ps). The shared deck read Gamma_rms 12 % high
and Gamma_dc 3.5 times: the kicked ring's converter moves the shared VCTRL and NBV, and through them
ring B. The model bench's ISF runs below (own sources) ran in step at tt and ss, plain and doubled wires.

## Model bench (signoff sim, benches of 7334590 on 72d76f6's cells)

Runs `/tmp/runs/a-model-tt` and `/tmp/runs/a-model-ss` (-j 3 and -j 2). Jitter 10 kHz-100 MHz at
6 GHz, by source from `python3 -m model.corner` on each run's measured.json:

| point | jitter | vco_v2i | lpf R | cp | ring | bias | ref | L(1 MHz) v2i / ring | CPU min |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.27 | 2.38 | 1.87 | 0.99 | 0.74 | 0.06 | 0.11 | -84.2 / -94.8 | 3.21 |
| tt, doubled wires | 3.21 | 2.24 | 1.85 | 1.13 | 0.72 | 0.05 | 0.10 | -84.8 / -95.1 | 3.60 |
| ss | 2.68 | 1.85 | 1.52 | 0.82 | 0.88 | 0.03 | 0.11 | -86.6 / -93.5 | 2.09 |
| ss, doubled wires | 3.10 | 2.37 | 1.48 | 0.93 | 0.96 | 0.05 | 0.10 | -84.9 / -93.2 | 2.30 |

(ps rms; L in dBc/Hz at the ring's 3 GHz.) The jitter rows (5 ps, stretch 4) are met at tt and ss;
vco_v2i's share is over its 2 ps at tt and ss with doubled wires. Kvco/f over taps 3..7, least over
the tuned bands: 1.89 /V at tt (band 28, taps 6-7), 1.255 /V at ss plain and doubled (band 31,
taps 6-7), against 0.8. Kvco at the 3 GHz lock: 6.24 GHz/V at tt, 4.30 at ss (3.91 doubled, band 31
on the rail).

ff (`/tmp/runs/a-model-ff`, -j 2) gave no figure: the tune run (kvco.py's ring deck, at the recorded
bands 5 and 20) stopped with "timestep too small ... trouble with node nbv" at 1.38 ns at 3 ps and
again at 2 ps (at 2.41 ns with doubled wires), 11 s of wall time. That deck holds NBV through 1 kohm
on 0.1 pF, now against 20 times the converter's gates; osc's ring deck holds it through 10 ohm on
CF's 10 pF (ring.py) and ran.

## NBV under a tap step with PRE high

Scratch transients (bias, vco_v2i, four vco_stage as VN and VP's load with their nodes held at
VDD/2; EN and PRE high from the operating point; 400 ns). NBV's largest move after the step:

| corner | VCTRL as osc's deck steps it (tanh 30 ps, 100 ohm, 1 pF) | SEL step, VPRE's buffer through the lpf |
|---|---|---|
| tt 25 C | 3 to 4: -15 uV at 0.4 ns, -6.5 uV at 2.6 ns, < 1 uV from 7 ns | 0 to 1: -3 uV; 3 to 4: -11; 6 to 7: -14; 4 to 3: +11 uV, all at 1.6-1.8 ns |
| ss 125 C | not run | 0 to 1: -3 uV; 3 to 4: -8; 6 to 7: -11; 7 to 6: +11 uV at 2.5-2.8 ns, < 3 uV by 10 ns |

VP moves 3-11 mV a tap; through the gates' overlap that charge lands on CF (10 pF), which the
bypass and the fast leg hold at NVD. The 2 mV bound holds by a factor of over 100, inside the osc
deck's 1.0 ns tap settle and its window; vco-09's 7 mV kicks were on the bias before CF. No change.

## The gates' current through RF

Scratch operating points (same deck, SEL = 4, VCTRL = 0.4 VDD), PRE low and PRE high, a 0 V source
in series with vco_v2i's NBV pin:

| corner | into vco_v2i's NBV pin | RF times it | NBV, PRE high less PRE low (with NS1's leak) |
|---|---|---|---|
| tt 25 C | +1.08 pA | +0.09 mV | +1.10 mV |
| tt 125 C | -23.8 pA | -1.91 mV | -0.79 mV |
| ss 125 C | -3.18 pA | -0.31 mV | +0.51 mV |
| ff 125 C | -46.2 pA | -2.96 mV | -1.51 mV |
| ff -40 C | -0.43 pA | -0.03 mV | +1.26 mV |

(ss -40 C: the operating point with the supply up did not converge, as known.) When hot the gates'
current flows out of them (gate-to-drain tunnelling, igcmod on), so in lock NBV sits up to 3 mV
above its calibration level at ff 125 C: several times the review's 0.5 mV at ss 125 C, and at the
first cut's 1.2 % a mV (bias-13) a few per cent of ring frequency. NS1's off leakage (G5) pulls the
other way.

Cause: osc's drift run held NBV at the bias's operating point with EN and PRE high (ring.bias_taps),
where NS1 shorts RF, so the gates' current flowed through NS1 and was not counted.

Fix (counted, not designed out): `ring.bias_taps(gate_leak=True)` senses the current into each
tap's vco_v2i NBV pin and returns NBV in lock, the operating point's less RF (read from the bias
netlist at kr) times that current; the drift run holds each point's NBV at its tap's value. NS1's
own leak stays out (G5). Designing it out keeps R*C^2 (the noise far above the filter's corner): RF
/ 10 with CF 32 pF would take it to 0.3 mV at ff 125 C, but CF's charge from the fast leg would then
take about three times bias-12's 23-33 ns start, past the 20 cycles the logic gives it.

## osc at ss

The first run (`/tmp/runs/a-osc-ss`, on 72d76f6's cells) stopped at ss -40 C in bias_taps: its
operating point of eight bias cells, each driving a 20x vco_v2i, failed by gmin stepping, source
stepping and the transient start (the deck is the one 72d76f6 had: not this note's change). With
10 Tohm from every node to ground (`.options rshunt=1e13`, 30 fA at NBV against pA of gate current;
VPRE and NBV within 0.2 uV of 1 Tohm's) it converges (commit 880b852; the sweep's current read under its own name, 933ff43).

Run `/tmp/runs/a-osc-ss3` (signoff sim, -j 3, the benches of 933ff43 on 72d76f6's cells):

| point | fout min / max (GHz) | Kvco/f min | search margin | gain count | drift margin | CPU min |
|---|---|---|---|---|---|---|
| ss -40 C | 1.460 / 8.474 | 1.525 /V | 23.09 % | 1 | **4.77 %** (N = 8, supply x1.05) | 5.60 |
| ss 125 C | 1.488 / 7.459 | 1.085 /V | 10.15 % | 0 | 10.67 % (N = 10, supply x1.05) | 5.04 |
| ss, doubled wires | 1.485 / 7.325 | 1.086 /V | 10.48 % | - | - | 2.70 |

The drift run's gate current, bands picked at -40 C and run at 125 C: -15.5 to +4.3 pA (taps 0..7,
supply x1.05), so NBV in lock 1.5 mV above the operating point's at tap 0; +5.0 to +16.2 pA at
x0.95 (0.5-1.6 mV below). Picked at 125 C and run at -40 C: +4.8 to +8.2 pA (0.5-0.8 mV below).
The same run without the count was not made on these cells, so the count's own share of the
margin is not separated.

## Not met, not built

vco_v2i's share is over 2 ps at tt (2.38) and ss with doubled wires (2.37). Its noise current
scales as the square root of its current, so 1.5x (30x of the first cut, diodes at 3.0 of a
first-cut header's current) would give about 1.94 and 1.93 ps, for 1.5 times the converter's
current and 1.5 times its gates on NBV (about 4.4 mV at ff 125 C through RF). Not made here.

## Then: 32x (commit d8cea97)

vco_v2i at 32x a first-cut converter (diodes 416 fins, 3.25 of a first-cut header's current; the
ring's headers and footers mirror them 1.23 times; RS 625 ohm x kr), the ring's current unchanged.
Model bench (runs lead-model-32x, benches of d8cea97 on its cells; jitter by source from
`model.corner.figures` on each run's measured.json), ps rms at 6 GHz:

| point | jitter | vco_v2i | lpf R | cp | ring | CPU min |
|---|---|---|---|---|---|---|
| tt | 2.93 | 1.88 | 1.87 | 1.00 | 0.72 | 2.87 |
| tt, doubled wires | 2.91 | 1.78 | 1.86 | 1.13 | 0.74 | 2.41 |
| ss | 2.46 | 1.46 | 1.52 | 0.82 | 0.95 | 2.05 |
| ss, doubled wires | 2.78 | 1.88 | 1.48 | 0.93 | 1.04 | 1.81 |

At ff (-40 C) both points stopped in the ISF run: "timestep too small ... node vctrla" at 1.3-1.4 ns
at 3 ps and at 2 ps, the ISF's cold steps then. The cold steps are now 2 and 1.5 ps (benches/isf.py),
as the ring runs' (kvco.STEPS_COLD: the tune run stalled at 3 and 2 ps there too, and ran at 1.5).
The converter draws 1.6 times 20x's: the loop bench's transistor run at tt gave vco_v2i 0.728 mW at 20x
(lead-loop-tt2); its gates on NBV are 2816 fins, 125 fF by AC at tt (settle.NBV_LOAD).

At ff the model bench then stopped in the additive run (node r1p at 3 and 2 ps; now additive's cold
steps, 2 and 1.5 ps) and in the preset run: "timestep too small ... node en" at EN's edge (1.2-1.3
ns). The preset run's stall depends on the step limit and not on the converter: on d8cea97's cells
100, 70, 50, 25 and 20 ps stalled and 40, 30 and 10 ps ran (the doubled-wire point: 50 stalled, 40
and 30 ran); with vco_v2i taken out of the deck 25 ps still stalled, and the first cut's cells
stalled at 100 and 25 ps and ran at 50. Its step list is now 100, 50, 40, 30, 10 ps
(blocks.PRESET_STEPS); a stall there costs under a CPU second. pfdcp's ring runs at ff stalled at
3.3 and 2 ps (node nbv, 1.4-1.8 ns) and take 2 and 1.5 ps below 0 C (run lead-pfdcp-ff: static
phase 5.45 / 4.47 ps, spur -75.0 / -73.6 dBc, plain / doubled wires; 1.41 / 1.48 CPU minutes).
