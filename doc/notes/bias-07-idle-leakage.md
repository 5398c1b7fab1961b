# bias: the idle buffer leaked into the filter

Run: scratch deck `bufleak` (buffer with the lpf, PRE low, VCTRL held at 0.25 V and 0.45 V, .op at
125 C for tt, ss, ff).

Symptom: with NPO of 64 lvt fins and NSW of 48 lvt fins the idle buffer pushed 50-60 nA into VCTRL
and X at 125 C, about 0.2 % of the pump's smallest current at ss and a static phase error of
roughly 10 ps; VPRE sat at 0.63-0.68 V.

Cause: NPO's off current (4.6 nA per lvt fin at ss, 125 C) lifted VPRE to VDD, where the lpf's open
PMOS switch has Vgs = 0 and passes what NPO leaks. All-rvt output devices halved it (22-25 nA) and
left VPRE still high.

Fix: balance the two off currents instead of only shrinking one. NPO is rvt (0.8 nA per fin),
NSW lvt (1.9 nA per fin) at a fin ratio that makes them about equal, so the idle VPRE floats
mid-rail (0.21-0.36 V at 125 C), where both lpf switch devices have negative Vgs. Into the filter
now: 0.5 nA or less at 125 C, 0.95 nA or less at 25 C (deck `misc`). The balance holds over tt, ss
and ff; the kit has no skewed corners to test it against.
