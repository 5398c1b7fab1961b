# pfd: LOCKWIN, three versions that failed

Runs: scratch decks `lw` (fixed offsets) and `lws` (DIV period 4 ns +- 10 ps, so the REF/DIV offset
steps 10 ps a cycle from -130 to +130 ps and back), pfd + cp on transistors, OUT held at tap 4.

1. H = NOR(UP, DN) with a weak pull-down, sampled through a PMOS pass gate while N is low. LOCKWIN
   stayed low even at zero offset: both pull-downs conducted during the reset overlap and took H to
   0.3 V. Fix: H ramps only while exactly one output is set (stacks UP.QBD and DN.QBU; QB falls one
   stage before its output, so equal edges give no ramp) and holds while both are set.
2. The PMOS pass could not pull the latch node below ~0.3 V against the keeper: once high, LOCKWIN
   never cleared (it read 1 at +120 ps). An NMOS/PMOS pass pair fixed the clearing, but left 60 ps of
   hysteresis (set below 60, clear above 120 ps at tt) and at ss it never cleared up to 130 ps: the
   latch node shared its charge with H, and within the ~50 ps window the pass pair could not move it
   far enough against the keeper's old state.
3. Fix: a clocked inverter (4 + 4 fins) samples H, which now sees only gates, into LB; the output
   inverter is the latch's forward half and a weak rvt l=200n inverter its keeper. With 1 and 2 fins
   per device the window was still too short (hysteresis 50 and 30 ps); 4 fins leaves ~10-20 ps.

Measured (deck `lws`, both directions): LOCKWIN sets at |offset| <= 60 ps and clears at >= 70 ps at
tt; 90 / 110 ps at ss; 40 / 50 ps at ff. The window follows the transistors' speed and kc (CH is
2.8f*kc): a PFD has no bias current to reference it to. EN low clears LOCKWIN (deck `facq`, ss, ff).
