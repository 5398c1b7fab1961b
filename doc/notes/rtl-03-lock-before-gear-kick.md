# rtl-03: lock declared before the gear kick, then lost, in a loop

Found with the logic bench's behavioural stand-in, which followed the interface literally, on tb/plant.py's loop (model.discrete, LOCKWIN = the last UP/DN difference under
60 ps): cold starts at tt -40 and 125 C, ss -40 and 125 C (16 cases) ended BOOST and GEAR at release
+ 66 (LOCKWIN held 8), declared lock at + 74 (two windows of 32, LOCKWIN held 16 since release),
then the gear kick (signoff/pending `gear-kick`: the phase error grows from about -42 to -73 ps in
the 6 cycles after GEAR ends and takes about 20 to return inside 60 ps) held LOCKWIN low 8 cycles:
loss of lock at + 84, recalibration, and the same again.

Cause: the lock rule counted LOCKWIN's 16 cycles from the release, so most of them fell before
GEAR's end, and the loss-of-lock rule (LOCKWIN low 8) then saw the kick.

Fix (commit 0109574): lock counts LOCKWIN's 16 cycles from GEAR's fall (`held_l` in kilnpll_seq,
which restarts while BOOST and GEAR are on); GEAR_HOLD's 8 still count from release. The stand-in
passed every case with this rule; model/corner.py counts the same since commit ef343b7. The other
way (a longer LOCKWIN-low limit for loss of lock) was not tried. The RTL's own run of those cases is
the logic bench's.
