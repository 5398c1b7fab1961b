# model: relock missed by a lock tap a tap low and the filter's slow tail (relock, third attempt)

Case: relock 1.21 us (ss), 1.34 (tt), 1.43 (ff) against the 1.0 us row (model bench, commit
e8a8e3b's runs), worst at kr = kc = 1.2. Attempts before this one: model-02 (the straight-line lock
tap), model-03 (the lock tap in ln f between taps 0 and 7).

Cause, from the model on those runs' measured.json (`python3 -m model.corner`, with the start
errors and the error trace of the worst release printed by a scratch script):
1. The lock tap lands a tap low. The converter of vco-08 gives the ring an S-shaped tuning: flat
   over taps 0..2, steep over 3..6. A line in ln f through the counts at taps 0 and 7 lies above the
   curve at the lower taps, so the rule picked tap 2 where the target lies between taps 3 and 4:
   start errors -9.5 to -12.2 % at ff -40 C, -4.7 to -7.8 % at tt, -2.6 to -4.3 % at ss.
2. The filter's zero sets a slow tail. With R 8k and C1 40p the zero is at 0.5 MHz, a twentieth of
   the 10 MHz loop; after the frequency error is taken out, the phase error decays with a time
   constant of 55-60 REF cycles at kr = kc = 1.2 (R C1 1.44 times nominal), and lock (|e| <= 30 ps
   and the logic's two matching windows) comes at 254 cycles from a 3.3 % start (tt, N = 12) against
   107 cycles at kr = kc = 0.8.

Fix (attempt 3):
1. The gain counts move to taps 3 and 7 (`model.corner.GAIN_TAPS`). The band search leaves the
   target at or above tap 3, so the lock point lies in the counted span, where ln f is close to
   linear in the tap: lock tap k = round(3 + 4 ln(32 N / c3) / ln(c7 / c3)), and dc = c7 - c3 is
   the gain where the loop locks. The cold start keeps its two gain windows.
2. The filter: R 10k (two 5k halves), C1 25p, C2 1p (cells/lpf.sch): the zero at 0.64 MHz.
3. The target loop gain 5.75 mA*MHz/V (K = 157 over taps 3..7), so that the bandwidth stays near
   10 MHz (the trim law over taps 0..7 had read a smaller Kvco than the one at lock, and the loop ran
   above its nominal gain).

Scratch evaluation (the model on the e8a8e3b model-bench measured.json of ff -40 C, tt and ss 125 C,
R and C1 scaled in the input; not a bench run):

| | relock us | cold_lock us | bw MHz | peaking dB | jitter ps | start error % |
|---|---|---|---|---|---|---|
| before (0..7 counts, 8k/40p, 5 mA*MHz/V) | 1.21-1.43 | 2.73-2.94 | 9.4-10.9 | 0.73-0.75 | 8.95-9.26 | -12.2..-2.6 |
| counts at 3 and 7 only | 1.06-1.15 | 2.58-2.66 | 6.9-8.3 | 0.88-0.94 | 9.74-10.54 | -3.4..+3.3 |
| and C1 20p, K x1.3 | 0.53-0.59 | 2.04-2.10 | 9.6-10.7 | 1.38-1.43 | 8.95-9.40 | same |
| and C1 25p, R 10k, K x1.0 | 0.81-0.87 | 2.32-2.38 | 9.1-10.4 | 0.97-1.03 | 9.43-10.02 | same |
| **chosen: C1 25p, R 10k, K x1.15** | **0.78-0.85** | **2.30-2.36** | **10.4-11.9** | **0.91-0.93** | **8.98-9.39** | same |

The chosen set keeps 0.57 dB of the peaking row, 2.1 MHz under bw_high, and 15 % under the relock
row; a smaller C1 (20p) reaches 0.53 us but leaves 0.07 dB of peaking. Trim codes 6-7 (ff), 10-11
(tt), 19-21 (ss) of 0..31.

Model bench with the new filter and rule (`signoff sim signoff/kilnpll.toml model --corner C`,
each corner with plain and doubled wires):

| corner | relock us | cold_lock us | bw MHz | peaking dB | jitter ps |
|---|---|---|---|---|---|
| tt / tt doubled wires | 0.848 / 0.868 | 2.36 / 2.38 | 10.37-11.88 / 10.81-11.85 | 0.93 / 0.92 | 9.39 / 9.85 |
| ss 125 C / doubled wires | 0.784 / 0.700 | 2.30 / 2.21 | 10.74-11.83 / 10.79-13.10 | 0.91 / 1.10 | 9.00 / 7.34 |
| ff -40 C / doubled wires | 0.844 / 0.828 | 2.36 / 2.34 | 10.37-11.66 / 10.29-11.58 | 0.93 / 0.94 | 8.98 / 9.05 |

relock, relock_w2, cold_lock and the bandwidth and peaking rows are met at every corner; the least
margin is bw_high_w2 at ss (13.10 MHz at N = 10, kr = kc = 0.8: the lock point at tap 4, where the
local Kvco is above the taps 3..7 average, and Iu = V/R up 1.25 times, which the law does not see).
jitter is unchanged within 0.5 ps (still missed: vco_v2i's noise, vco-09, vco-10).

Against the transistors (loop bench at tt, settling run: pfd, cp, lpf and bias on transistors,
kr = kc = 1, the new filter; lock tap 4, +3.34 % start, 250 ps): BOOST and GEAR end near cycle 65;
the error then rises from -63 to -101 ps (the model: -47 to -74 ps from its own start) and falls
with a 62-cycle time constant (the model: 58); under 30 ps from cycle ~165, against ~128 in the
model. The model's relock at nominal passives is so about 30 % short of the transistors' settling;
the relock row's margin (15 %) does not cover the whole gap at kr = kc = 1.2, where the model gives
0.85 us. The gap is the gear kick's excess (signoff/pending: gear-kick).
