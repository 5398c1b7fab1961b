# vco: the ring moved 7-17 % at fixed VCTRL over -40..125 C; the converter's current now rises with temperature

**Case.** Calibrated at one end of -40..125 C and moved to the other, the ring (bias cell in the
run) fell at a fixed VCTRL by 4-9 % at tap 3 and 12-17 % at tap 7 (first cut, table below), more
than the tuning left above a target: at ss, a band chosen at -40 C could not reach its target at 125
C.

**Cause.** Two parts, measured apart. (1) The ring itself at a fixed starve current (ideal current
into the VP diode, scratch runs, band 29 at ss, band 20 at ff) is slower when hot wherever it is not
fully starved: at ss -9 % at 30 uA and -15 % at 46 uA, +2 % at 14 uA; at ff 0 % at 30 uA, -5 % at 46
uA, +9 % at 14 uA. (2) The first cut's converter current fell with temperature (-4 % at tap 0, -9 %
at tap 7, ss): its floor is 16 units of NBV, and Iu = Vgs/(200k*kr) falls 15 % from -40 to 125 C
(NBV 0.317 -> 0.268 V at ss), and its slvt input sits above its zero-temperature-coefficient point.

**Fix (vco_v2i only; bias unchanged).** Floor 12 plain units (N1) plus 32 units (N7) over a 20k*kr
source resistor: I*RS is the difference of two gate voltages of the same device at different
densities, which grows about as kT/q, so N7's current rises with temperature and cancels N1's fall.
Input N2 nmos_lvt l=160n 4 fins in place of slvt l=40n 1 fin: below its zero-TC point up to the
middle taps, so its current rises with temperature there (x2.2 at tap 3, -5 % at tap 7, ss), and
near-exponential in VCTRL, so that Kvco/f holds at the top where the hot ring saturates. Operating
currents (bias cell's NBV, DC): N1 15.5 -> 14.2 uA, N7 3.0 -> 4.0 uA at ss from -40 to 125 C (floor
18.5 -> 18.2 uA; first cut 16 units: -9 %); N2 1.2 -> 2.7 uA at tap 3, 13.9 -> 13.2 uA at tap 7.
N3..N6 unchanged; ports unchanged. The ring still starts from EN (NBV = 0 turns both floors off).

**How it was chosen.** A model: ring frequency against diode current from the ideal-current runs (ss
band 29 and ff band 20, -40 and 125 C, supply 0.95/1.00/1.05 x VDD) times the converter's DC current
at the eight taps (bias cell + candidate, .dc at both temperatures and three supplies). The model
reproduced the first cut's drift (ss: -5.1/-7.2/-14.7 % at taps 0/3/7, measured -5.0/-7.2/-14.7 in
band 29). Attempts, model figures at ss (drift at taps 0/3/7; least Kvco/f over taps 3..7 at 125 C;
worst tuning left above a target after a 7 % step, less 1/64):

| candidate | ss drift t0/t3/t7 % | Kvco/f hot | up margin | verdict |
|---|---|---|---|---|
| first cut (16 units, slvt 1 fin) | -5.1/-7.2/-14.7 | 0.77 | -7.0 | fails |
| input lvt l=40n 3 fins, floor as first cut | -5.3/-2.0/-17.5 | 1.10 | +5.3 | floor still falls: tap 0 -5 % |
| input rvt l=40n 4 fins | -6.8/-2.5/-12.3 | 1.67 | +8.6 | low end thin (lo +7.7 before the cold supply maps), floor falls |
| floor 8 units + 33k*kr resistor VP-VSS | +3.4/+4.5/-15.4 | 1.13 | +11.4 | rejected: runs the ring with EN low, and the resistor current moves 1:1 with VDD |
| floor N1 8 + 32 units over 10k*kr | +7.1/+9.8/-17.5 | 1.37 | +23.0 | over-compensated (ff tap 0 +14 %) |
| floor N1 12 + 32 over 20k*kr, input lvt l=80n 2 fins | -0.9/+0.1/-10.6 | 1.19 | +4.3 | good; small input device (flicker) |
| **same floor, input lvt l=160n 4 fins (chosen)** | -0.8/+0.3/-11.6 | 1.29 | +5.7 | 4x the input's area, same margins |
| same floor, input rvt l=160n 8 fins | -1.5/+0.7/-7.5 | 1.26 | +9.1 | flattest tap 7, but Kvco/f at ss -40 C falls to 0.84 and ff -40 C rises to 2.6-3.6 /V |

**Measured (ring with the bias cell, VCTRL at the tap voltages through 1 k, scratch runs).** Drift
from -40 to 125 C at fixed VCTRL, ln f(125 C)/f(-40 C), nominal supply:

| corner, band | first cut t0 / t3 / t7 | now t0 / t3 / t7 |
|---|---|---|
| ss, band 31 (top) | -6.2 / -8.5 / -15.6 % | -2.0 / -1.0 / -12.6 % |
| ss, band 29 (near 3.0 GHz) | -5.0 / -7.2 / -14.7 % | -0.8 / +0.3 / -11.7 % |
| ss, band 12 | -2.5 / -4.8 / -12.5 % | +1.8 / +2.9 / -9.3 % |
| ss, band 0 (bottom) | -2.1 / -4.4 / -12.1 % | +2.2 / +3.4 / -9.0 % |
| ff, band 31 (top) | -4.3 / -10.1 / -17.3 % | +0.4 / -1.7 / -18.1 % |
| ff, band 20 (near 3.0 GHz) | -1.9 / -8.0 / -15.7 % | +3.0 / +1.1 / -16.4 % |
| ff, band 8 (near 2.0 GHz) | -1.0 / -7.1 / -14.9 % | +3.9 / +1.9 / -15.7 % |
| ff, band 0 (bottom) | -0.6 / -6.7 / -14.6 % | +4.3 / +2.3 / -15.4 % |

Taps 0 and 3 are now within -2..+4 %. Tap 7 is better at ss by 3 points and 0.7-0.8 points worse at
ff: at the top the ring itself saturates when hot (-15 % at 46 uA, ss), and holding tap 7 flat would
need about 1.5x the current at 125 C, which the near-exponential input gives only at the cost of
Kvco/f 2.5-3.6 /V at ff -40 C. What the drift rule needs at the top is the tuning the hot ring keeps
above the cold tap 3, and that it now has (drift margin below).

Kvco/f at ss 125 C (0.665 V, kr = kc = 1.2), per tap step over taps 3..7: band 0 1.28-1.40, band 12
1.32-1.42, band 29 1.27-1.40, band 31 1.25-1.36 /V (first cut 0.93-0.94 /V over the same span in
bands 29 and 31). Below tap 3 the slope is 0.49-1.08 /V.

**Drift rule (scratch estimate of drift_margin_pct).** For N = 8..12 (f_t = N x 250 MHz), the band
is the fastest whose tap-3 frequency is <= f_t at the calibration end (nominal supply; each pick
checked against the measured tap-3 frequencies of the bands around it); that band is then run at the
other end with the supply at 0.95 and 1.05 x VDD and VCTRL at taps 0 and 7 of that supply; the
figure is the least of min(ln f(V_hi)/f_t, ln f_t/f(V_lo)) less 1/64, in %. Ring with the bias cell,
tap buffers loaded by 1 fF (no doubler), VCTRL from a source through 1 k:

| corner | calibrated at -40 C, run at 125 C | calibrated at 125 C, run at -40 C | limiting case |
|---|---|---|---|
| ss (kr = kc = 1.2) | **+5.5 %** (first cut **-5.3 %**) | +5.4 % | tap 0 at 1.05 x VDD, N = 10 (band 29) |
| ff (kr = kc = 0.8) | +13.3 % | +20.2 % | tap 0 at 1.05 x VDD |
| tt | +8.9 % | +13.2 % | |

In the first cut the limit was the top (N = 10, band 26 at 125 C and 0.95 x VDD reached 2.409 GHz
for a 2.5 GHz target); now the hot ring keeps 8-20 % above every target at tap 7 and the low end
limits, through the supply: tap 0 is ratiometric, and at 1.05 x VDD the ring runs 3-4 % faster
there.

**Band plan (osc's band sweep, `benches/osc.py` bands() unchanged, run on its own: bias with VPRE,
ring, doubler, output buffer; no divider runs).** ss 125 C: output 1.484-7.068 GHz, least overlap
286 % of a step (bands 30/31), search margin 10.9 % (band 30; first cut about 2.6 % at ss by
vco-01's figures), Kvco/f from taps 0 and 7 at least 1.08 /V; Kvco/f in every band 1.23-1.30 /V over
taps 3..4 and 1.33-1.39 /V over taps 4..7 (18.7 CPU minutes). ff -40 C: output 2.874-14.235 GHz,
least overlap 1180 %, search margin 45.7 % (band 30), Kvco/f from taps 0 and 7 at least 2.20 /V
(19.8 CPU minutes). The top point rose from 6.84 GHz (first cut, scratch run) to 7.12 GHz at the
ring: the divider counts it: osc's divider run at band 31, tap 7 (N = 8..12 and two gated counts)
gave div_err 0 and gain_count_err 0 (13.5 CPU minutes). tt 25 C: output 2.042-10.039 GHz, least
overlap 600 %, search margin 26.6 % (first cut 2.22-10.02 GHz, 454 %, 12.4 %), Kvco/f 1.06-1.10 /V
over taps 0..3, 1.95-2.03 over taps 3..4 and 2.00-2.10 over taps 4..7 (17.3 CPU minutes). Ring
frequencies rise with BAND at every tap. Scratch runs at the other ends: band 0 tap 0 at 0.726-1.50
GHz (ring) and band 31 tap 7 at 3.53-7.11 GHz over ss, tt and ff at -40 and 125 C, so 4.0-6.0 GHz
stays covered.

Tuning curves of bands 29 and 31 at ss, -40 and 125 C (scratch runs as above; their plot, made by a scratch script, is not kept): the first cut's hot
curve lies 5-9 % under the cold one at every tap; now the two meet from tap 0 to tap 3, and above
tap 3 the cold ring is the steeper.

**Costs, left as they are.** Kvco/f is no longer flat across the corners: over taps 3..7 it is
1.31-1.37 /V at ss 125 C, 1.54-1.71 at tt and ff 125 C, 2.1-2.8 /V at -40 C (first cut 0.93-1.58
/V), and 0.66-0.79 /V over taps 0..3 at ss (first cut 0.93-1.18). Near the lock point (taps 3..4,
every band) Kvco/f is 1.23-1.30 /V at ss 125 C, 1.95-2.03 at tt and 2.70-2.81 at ff -40 C (first cut
about 0.95, 1.37 and 1.6-1.9): the loop gain at tt rises by about 45 %, and the pump's trim range
must cover about 2.3:1 between ss 125 C and ff -40 C (first cut about 1.8:1). A smaller input (3
fins) took the model's ff -40 C figure down by only 8 % for half the ss margin, so it was not taken.
The bias cell is assumed as it was: NBV = Vgs of the 2-fin l=80n unit at Iu = NBV/(200k*kr), falling
from 0.317 to 0.268 V at ss and from 0.303 to 0.251 V at ff between -40 and 125 C; N1 and N7 balance
that slope, so a bias cell with another temperature slope of NBV needs RS (or N1's units) reset.
