# model: the first cut's pump puts the trim law at T = 0 for every ratio

Run: `python3 -m model.corner tests/cases/model_measured_tt.json` (model, on the hand-made synthetic
tt case shaped like the first cut: Kvco/f 1.5 /V, bands ~7 % apart near 3 GHz, R 8k, C1 40p, C2 1p,
Iu 1.5 uA, B 16, BOOST x3; not a measurement), and `linear_figures` at each ratio.

Case: the gain counts give dc = 108 / 120 / 135 / 153 / 163 for N = 8..12 (bands 21, 23, 25, 27, 28),
so the law asks for B + T = round(119 N / dc) = 9 at every ratio, below B = 16: T clips to 0 and
the model flags the saturation at all five ratios. The pump then gives 24 uA and the loop gain is
8.9-9.2 mA*MHz/V instead of 5: bandwidth 15.1-16.5 MHz over the four crossed R/C pairs (row 6-14 MHz),
peaking up to 1.00 dB, phase margin down to 54 deg. With the current the law asks for (9 units,
13.5 uA) the same loop gives 5.0-5.2 mA*MHz/V and 8.8-9.2 MHz at kr = kc = 1, as the plan intends.

Cause: the first cut's base B = 16 is larger than the whole code the ring's gain needs (design
review F1); Kvco/N here is 370-385 MHz/V, about three times the first plan's 125.

Fix: the pump's B and Iu are being re-set (cp), so that B + T spans the fastest to the slowest case
with two codes to spare. K moves with the nominal unit: `TRIM_K` is computed in `model/corner.py`
from `ICP_UNIT_NOMINAL`, and `ICP_BASE` must equal the pump's B (a measured dict with another B is
refused). Both constants are the first cut's until the new pump's values are set there.

The same run: relock 0.97 us (N = 9, kr = kc = 1.2, start phase -1/2 ring period: the lock tap starts
4.2 % slow, and after the gear shift the error decays with R C1), close to the 1.0 us row.
