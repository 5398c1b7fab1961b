# model: the lock tap, interpolated linearly in the counts, lands up to 0.4 tap low

Run: `python3 -m model.corner tests/cases/model_measured_tt.json` (model, hand-made synthetic tt
case, not a measurement), and the same run with `lock_tap` replaced by an interpolation in ln f
(a scratch script; the model keeps the plan's linear interpolation).

Case: the plan interpolates the lock tap from the gain counts at taps 0 and 7 as if f were linear in
the tap. The ring's Kvco/f is about flat (1.0-1.6 /V measured at tt), so f grows nearly
exponentially with VCTRL, and the counts' straight line lies above the real curve between the
ends: the interpolated position is up to ~0.4 tap low. At N = 9 and 10 (bands 23, 25) it gives
x = 3.38 and 3.27, tap 3, while the lock voltage lies 0.72 and 0.59 of the way to tap 4: the release
starts 4.24 % and 3.53 % slow instead of 1.68 % and 2.43 % fast. Worst relock (kr = kc = 1.2): 0.97 us
with the linear interpolation, 0.87 us with x = 7 ln(32 N / c0) / ln(c7 / c0); cold start 2.48 against
2.38 us. Bandwidth and peaking do not change.

Cause: the interpolation's assumption (f linear in tap) against a ring whose ln f is linear in tap.

Fix (a plan decision, not made here): interpolate in ln f in the logic (the tap k for which
c0 (c7/c0)^(k/7) is nearest the target: compare target^7 with c0^(7-k) c7^k, or a small table of
the boundaries (c7/c0)^((k + 1/2)/7)), or keep the linear rule and accept the larger start error.
`corner.lock_tap` is the one function to change; the logic's rule and the model's must stay the same.
