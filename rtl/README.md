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
