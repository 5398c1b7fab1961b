# Loop 2: pfd on transistors

Run: `benches/loop.py --behavioural vco,div,cp,dbl,outbuf,bias` at tt (7nm_TT, 0.70 V, 25 C,
kr = kc = 1): the pfd cell on transistors, the lpf on transistors, every other block its B-source
view. Same ring view and presets as loop 1 (trim 11, VCTRL 0.3460 V, DIV 250 ps behind REF).

Result: start_phase_ps = 252.4, lock_phase_ps = 10.9 (the last 16 of 48 reference cycles),
count_err = 0. The error fell under 30 ps by cycle 12 and settled at -7 to -11 ps, the same offset as
loop 1: it is set by the behavioural divider's edge against REF's, not by the PFD. power_mw = 0.001
(the PFD alone draws from VDD). Wall time 202 s.

Nothing failed on this swap.
