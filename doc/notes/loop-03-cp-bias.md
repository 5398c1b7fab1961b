# Loop 3: cp and bias on transistors

Run: `benches/loop.py --behavioural vco,div,dbl,outbuf` at tt (7nm_TT, 0.70 V, 25 C, kr = kc = 1):
pfd, cp, bias and lpf on transistors; ring, divider, doubler and output buffer as B-source views.
The bias cell now sets the charge-pump current (trim 11) and the tap voltages. Presets as loop 1.

Result: start_phase_ps = 251.4, lock_phase_ps = 8.3 (the last 16 of 48 reference cycles),
count_err = 0. The error fell under 30 ps by cycle 9 and settled at -7 to -12 ps. power_mw = 0.076
(bias, cp and pfd). Wall time 344 s.

The cp and the bias were swapped together, since the cp's current mirrors hang from the bias cell's
unit current and neither has a behavioural view of the other's port. Nothing failed on this swap.
