# bias: NBV's bypass as a transmission gate

Runs: scratch decks on the bias netlist of commit ead0f52 (and the same netlist with NS1 put back at
64 fins, "before"), ngspice 45. `op`: the bias with EN high, SEL = 0, VPRE on 26 pF x kc, NBV on the
built vco_v2i at VCTRL = 0.4 VDD (bias-13's deck), PRE high and then PRE low, a 0 V source in series
with the bypass's NBV side and one with vco_v2i's NBV pin; `.options rshunt=1e13 abstol=1e-15`; at
-40 C a DC sweep of the temperature from 25 C (the plain operating point does not converge there).
`start`, `rel`: bias-12's decks (the built lpf on VPRE, vco_v2i on NBV, supply ramped from 0, EN at
1.2 ns, trap, 10 ps). `noise`: bias-11's .noise of v(NBV), PRE low. Corners: tt 0.7 V; ss 0.665 V,
kr = kc = 1.2; ff 0.735 V, kr = kc = 0.8; cw 0.15 fF.

## Case

NBV sat 0.9-1.8 mV lower in lock (PRE low) than in calibration (PRE high): the off bypass NS1
(nmos_lvt, 64 fins) drew 10-27 pA from NBV through RF (80 Mohm x kr).

## Cause

Per fin, with both terminals at 0.30 V (device sweeps, gate swept, body at its rail): nmos_lvt with
its gate at 0 draws 0.16 (ss -40 C) to 0.42 pA (ff 125 C) from each terminal, about 70 % GIDL into the
body and 30 % into the gate; nmos_rvt 0.22-0.54, nmos_slvt 0.10-0.30 (and its channel conducts hot:
8.7-19 Gohm a fin at Vgs = -0.3 V, 125 C). pmos_lvt with its gate at VDD puts 0.007 (-40 C) to 0.030
pA (125 C) into each terminal, nearly all gate-edge tunnelling. On at 0.30 V: nmos_lvt 7.0-13 kohm a
fin, pmos_lvt 21-51 kohm. Raising the off gate towards NBV cuts GIDL, but the channel then conducts
in parallel with RF when hot (3-7 Gohm a fin at Vgs = -0.1 V, 125 C). So any gate-switched device on
NBV leaks in proportion to its fins; the P device gives 4-5 times the conductance for its leakage, and
leaks the other way.

## Fix

NS1 is now a transmission gate: nmos_lvt 5 fins (BY1) and pmos_lvt 64 fins (BY1B, from a new
inverter NBI1/NBI2), both from NVD to NBV. Off, the N half draws and the P half feeds: within 1.2 pA
of each other at every point below.

NBV in lock less NBV in calibration, and its parts (op deck, mV; the bypass's part is RF times its
current, vco_v2i's part RF times the gates' current):

| point | before: step, bypass's part | after: step, bypass's part | vco_v2i's part (after) |
|---|---|---|---|
| tt 25 C | -1.157, -1.107 | -0.142, -0.027 | -0.202 |
| tt 125 C | +1.639, -1.295 | +2.770, +0.007 | +2.751 |
| tt -40 C | -1.609, -1.233 | -0.481, -0.069 | -0.443 |
| ss 125 C | -0.369, -0.937 | +0.502, +0.070 | +0.330 |
| ss -40 C | -2.165, -1.270 | -0.991, -0.057 | -0.963 |
| ff 125 C | +2.754, -1.760 | +4.253, -0.055 | +4.354 |
| ff -40 C | -1.286, -1.366 | -0.033, -0.076 | +0.007 |

(The step also holds NVD's own move, up to 0.09 mV, as the fast leg leaves it.) The bypass's part
is under 0.08 mV at every point (aim 0.1). NBV still moves when PRE falls: vco_v2i's gate current
(-68 to +10 pA at this VCTRL; 32x converter) through RF, which hot flows out of the gates, and which
the old bypass's leakage partly offset; that part is in osc's drift run, which now holds NBV at the
bias's operating point with PRE low (ring.bias_taps(lock=True)).

PRE falling at 150 ns (deck `rel`, tap 0; NBV's step as the gate opens): tt +51 uV (before -79),
ss -40 C +37 (-45), ss 125 C +41, ff -40 C +65, tt 125 C +54 (-91), ff 125 C +72 (-147).

NBV's noise at 1 MHz (PRE low): tt 0.230 nV/rtHz (0.230 before), ss 125 C 0.208 (0.219), ff 125 C
0.387 (0.438).

## What it costs

The bypass is 280-590 ohm at 0.3 V where the 64-fin N was 110-200, and NBV's start (EN to NBV within 1 mV /
0.2 mV of its level, the same with PRE low or high) is 2-2.5 times slower:

| point | before | after |
|---|---|---|
| tt | 18.9 / 22.8 ns | 41.3 / 50.0 ns |
| ss -40 C | 28.0 / 34.2 | 61.7 / 73.6 |
| ss 125 C | 30.5 / 37.6 | 60.0 / 74.1 (PRE high) |
| ff -40 C | 11.3 / 13.2 | 27.8 / 33.4 |
| ff 125 C | 13.7 / 16.5 | 27.4 / 33.7 |

Every point is inside the sequence's S_START (20 REF cycles, 80 ns), and the search starts 160 ns
after EN; no bench waits for NBV's start (the ring benches take NBV from sources or .ic). With PRE
low, NBV is within 0.2 mV before the start window closes at tt (68 ns), ss -40 C (99) and ff 125 C (44).
After EN falls NBV discharges a little slower (tt: 83 mV 100 ns after, 65 before).

## Attempts

| bypass | bypass's part, worst of the seven points | start at tt, 1 mV |
|---|---|---|
| nmos_lvt 4 fins | 0.140 mV (ss -40 C, ff 125 C) | 50.6 ns |
| nmos_lvt 4 + pmos_lvt 48 | 0.069 | 50.6 |
| nmos_lvt 6 + pmos_lvt 96 | 0.124 (ss 125 C) | 32.8 |
| nmos_lvt 4 + pmos_lvt 128 | 0.238 (ss 125 C) | 31.0 |
| nmos_lvt 4 + pmos_slvt 96 | 0.373 (ss 125 C) | 24.4 |
| nmos_slvt 6-10 + pmos_lvt 64-104 | 0.59-0.90 (ff 125 C: the N channel conducts the 4 mV that vco_v2i's current sets across RF) | - |
| **nmos_lvt 5 + pmos_lvt 64 (kept)** | **0.076 (ff -40 C)** | **41.3** |

Not kept either: a T switch with its middle node at NVD (its NBV-side device still sees its gate at
0 V), and an NBV-side gate held near NBV (its channel then shunts RF).

## Not done

vco_v2i's gate current through RF (above) is not designed out here; a smaller RF with a larger CF
(the same R*C^2) would shrink it, at a slower start again. Mismatch of the two halves (no mismatch
model in the kit) is not run. The model bench on this cell (with crossings-02's converter, commit
cf4198f; its preset run holds VCTRL and C1, not NBV) gave preset_from0_ns / preset_tap_ns 29.28 / 26.10
at tt, 50.63 / 45.45 at ss 125 C, 16.20 / 14.26 at ff -40 C; the same run before this cell was not made,
so these are not compared. The vco_v2i parts above are on the converter before crossings-02's rvt input.
