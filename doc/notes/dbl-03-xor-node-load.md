# dbl/outbuf: XOR output short of full swing at 7.5 GHz, ss

**Symptom.** A two-inverter outbuf with a heavy first inverter (12 + 10 fins lvt) behind the
first-cut XOR (lvt, 2 fins in every device). Scratch deck (transistors), ss, 0.665 V, 125 C, ring
3.75 GHz (7.5 GHz out): the XOR output only swung 0.011..0.605 V, and the spine duty was 41 %.

**Cause.** A two-device stack of 2 fins drives ~22 fins of gate plus its own drains; at ss its
rising edge needs most of the 67 ps half-period. (The same load also made the edge delay, and with it
the mismatch sensitivity, larger; see `dbl-04-xor-mismatch.md`.)

**Fix.** The XOR devices grew (slvt, 4 / 3 fins) and the first outbuf inverter shrank to 7 + 5
fins, with a 72 + 54 fin spine driver behind it (fanout ~10, which the spine edges tolerate). At ss
125 C, 7.5 GHz out, the XOR output now swings 0.003..0.668 V with 12.3 / 11.7 ps edges.
