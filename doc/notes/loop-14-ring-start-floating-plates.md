# Loop 14: the 4x ring's first point had not settled at 2.5 ns

Case: the loop bench at ss (0.665 V, 125 C, kr = kc = 1.2) on the 4x ring (commit 2e7ea9f's cells,
vco_v2i at 20x) stopped in its ring runs: "band 31, tap 3: 3.06251 then 3.05700 GHz: the ring had
not settled by the end of the start" (run lead-loop-ssff; START_AGREE is 0.1 %, the two windows
read 0.18 % apart). The first cut passed the same check at every corner.

## What was run

The run's own band-31 deck, VCTRL held at tap 3 (0.3157 V) for 14 ns, saving NBV, VP, stage 1's
rails and two of its bank plates (scratch, 3 ps step, ss 125 C):

| time | ring | plate of bit 4 / bit 0 (mean) | NBV |
|---|---|---|---|
| 2.0 ns | 3.0775 GHz | 0.590 / 0.598 V | 0.26764 V |
| 3.0 ns | 3.0613 GHz | 0.461 / 0.474 V | 0.26771 V |
| 5.0 ns | 3.0554 GHz | 0.410 / 0.422 V | 0.26771 V |
| 8.0 ns | 3.0532 GHz | 0.387 / 0.397 V | 0.26772 V |
| 12.8 ns | 3.0526 GHz | 0.374 / 0.382 V | 0.26772 V |

NBV is at its level (0.26777 V) from 2 ns on, and the stage's rails from 3 ns; the ring slows by
0.8 % as the bank's plates fall from VDD.

## Cause

The bank bits go high at 1.2 ns and leave every plate floating at VDD (band 31 removes all five
capacitors). Each plate then follows its ring node through its capacitor, is clamped on the upward
swing by its off switch's drain junction, and falls towards the level where the switch's charge in
and out balance. The residue that a removed capacitor leaves depends on that level, so the ring's
frequency follows the plates, over about 2 ns and then a tail of tens of ns. In the chip this runs
after every band change of the search; by estimate (not run), 0.8 % for a few ns of a 128 ns count
window is under 0.05 % of the count, inside the search's one count in 64.

## Fix

The loop bench's ring runs wait 5 ns before the first point's first window (loop.RING_START, its own
now, not kvco.FIRST_DWELL's 2.5 ns): from 5 to 6.5 ns the ring moves 0.04 %. The model bench's
tune runs keep kvco's 2.5 ns: their picks are confirmed on their own tap-3 frequencies, and their
first point is not checked against itself.
