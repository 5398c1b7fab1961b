Design review: cases found on a second reading of the plan
===========================================================

Four cases were found by reading the plan and the specification, with nothing simulated. Each was
then checked with the shortest run that could show it, where the part exists. This page keeps, in
the project's words, the cases that held for the plan, and what guards each now.

1. A release that never locks has no exit
-----------------------------------------

Held for the plan. After CAL_ALL at -40 C the die warms; a later ratio change releases the loop
from a stored band that no longer reaches the target. No cal_fail cause applies (no search ran, no
count was zero, no gain was measured) and loss of lock cannot arm before lock, so the sequencer
waits for ever, and the stale entry stays valid. Rule now in ``rtl/README.md``: no lock within 200
reference cycles of release invalidates the entry and recalibrates; two such failures set cal_fail
with their own cause. The logic is not built yet; the stale-entry case is on ``signoff/pending``.

2. Oscillator gain too low for the band the search picks
--------------------------------------------------------

Held for the plan's 0.45 /V: a search that ends on the fastest band still slow at tap 3 can leave
the target a full band step above, which taps 3 to 7 must then reach, plus one count in 64 and the
drift allowance. The osc bench now prints ``search_margin_pct``: over every band below 31, how far
the band's tap-7 frequency lies beyond the next band's tap-3 frequency, less 2.6 %. It is a row of
the project's own configuration (``search_margin``, at least 0) at both temperatures of every
corner. The ring as built has a much larger Kvco/f than the plan: 0.68 to 1.00 /V at ss and 0.98 to
1.58 /V at tt, and taps 3 to 7 cover one band step plus 2.6 % in every band below 31, the worst (band 30) by
a factor of 1.26 at ss (``doc/notes/vco-01-measured.md``, scratch ring runs).

3. Nothing cleared the gain counter
-----------------------------------

Held for the plan: a counter that counts while GATE is high and is never cleared makes the second
reading the sum of both, and the trim then clips. The divider now clears C[9:0] while RSTB is low,
and the osc bench reads the transistor counter twice at the fastest point, each window after an RSTB
pulse, against the CK cycles counted in the window (``gain_count_err``; row ``gain_count``, at most
1 count).

4. One percent of drift margin, and no row for drift
----------------------------------------------------

Held for the plan: a band chosen cold must hold the target while the die warms to 125 C and the
supply moves 5 %, and a current-starved ring's frequency at fixed VCTRL moves by several percent
over that. A scratch ring run on the built cells (tt models, band 20, VCTRL held at 0.37 V, unit
current held ideal; ``doc/notes/vco-01-measured.md``) fell 3.3 % from -40 to 125 C at 0.7 V, and
6.9 % from (-40 C, 0.735 V) to (125 C, 0.665 V). The worst band at ss keeps about 5 % of tuning
above a target at the top of its band. That holds temperature alone, not temperature and supply
together, and the bias cell's own drift is not in the figure yet. The case stays open: ``drift`` is
on ``signoff/pending`` until osc measures each band's drift and the band plan is sized to it.
