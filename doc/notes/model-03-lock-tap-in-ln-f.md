# model: the lock tap is interpolated in ln f

Case: doc/notes/model-02. The plan's lock tap, a straight line through the gain counts at taps 0
and 7, lands up to 0.4 tap low on a ring whose ln f is about linear in the tap, so the release
starts up to 4 % slow; relock came out 0.97 us on the synthetic tt case and 1.08 us on the model
bench's tt run (before the vco_v2i change), against the 1.0 us row.

Fix: the rule is now k = round(7 ln(32 N / c0) / ln(c7 / c0)), clipped to 0..7
(`model.corner.lock_tap`, the one definition; the loop bench takes it from there, and the logic will
compare the target with c0 (c7/c0)^((k + 1/2)/7)). The plan's finer preset was not needed for it.

Run: pytest (tests/test_model_corner.py, tests/test_loop.py: known answers where the two rules
differ); the model bench's figures with it are in the sign-off's report and doc/datasheet.md.
