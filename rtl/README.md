# rtl

The calibration and control logic (`kilnpll_ctrl`: registers, sequencer, band search, gain trim,
band table, lock and loss of lock) is not built yet; its rows stand in `signoff/pending`.

Rules the logic must keep, found after the design review (each comes with a case in the logic
bench when the logic is built; until then the case is on `signoff/pending`):

- A release with no exit: if lock is not reached 200 reference cycles after release (for example a
  stored band that no longer reaches the target after the die warmed), the entry is invalidated and
  that ratio is calibrated in full; after two such failures cal_fail is set with a cause bit of its
  own. Bench case: a stale entry (band map moved after CAL_ALL) must end in lock or in cal_fail,
  never in a wait with locked = 0 and cal_fail = 0.
- The gain counter is read as an absolute count: the logic pulses RSTB (which clears C[9:0] in the
  divider) before each GATE window, and takes dc as the difference of two cleared readings.
- A band search that ends on BAND 31 still slow at tap 3 (or on BAND 0 still fast) is not by itself
  a failure: the converter's tuning is flat over taps 0..3 and steep above (doc/notes/vco-08), so at
  ss band 31's tap 3 falls below 3.0 GHz while its tap 7 still reaches it (model bench at ss:
  search_rail_3g = 1). The fail causes "BAND 31 still slow" and "BAND 0 still fast" are set only when
  the gain counts then show the target outside the band's taps: the count at tap 7 below the target
  on BAND 31, or, on BAND 0 with the target below the count at tap 3, one more count at tap 0 (its
  own preset and window) above the target; the model prints such a ratio as lock_outside_taps.
- The gain counts are taken at taps 3 and 7 (dc = c7 - c3), where the loop locks: the search leaves
  the target at or above tap 3, and the converter's tuning bends below it (doc/notes/model-04). The
  trim law is B + T = round(K N / dc) with K = 157 (`model.corner.TRIM_K`).
- The lock tap is interpolated in ln f between the counts at taps 3 and 7 (doc/notes/model-03,
  model-04): k = round(3 + 4 ln(32 N / c3) / ln(c7 / c3)), clipped to 0..7, as
  `model.corner.lock_tap`.
