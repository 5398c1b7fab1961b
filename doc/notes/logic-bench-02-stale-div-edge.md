# logic-bench-02: a DIV edge of the last case hid the next case's first fall

Symptom (bench logic on the first RTL, d570388 + 31d6435): cold_ff_-40_n10 wrote band 16 where
model.corner.calibrate gives 14, in the full run only; run alone it passed. The plant had counted
32 falls in the first 32-cycle window (the model's floor, 32.7), the RTL fewer.

Cause: the harness drives DIV and LOCKWIN edges from a heap of timed events; when a case ended, an
event of its plant was in flight (a DIV fall awaited by a Timer). It landed after the next case's
reset had set DIV high, so DIV sat low while the new plant took it as high, and the new plant's
first fall changed nothing on the pin: one falling edge lost in the first search window.

Fix (commit 43581bc): each event carries the case's generation; the reset starts a new one, and an
event of an older generation is dropped. The full run then passed all cases; the same case reads
band 14 in both orders.
