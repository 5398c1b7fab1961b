# cp: BOOST falls short of x4 and of the matching at the ends of the range

Run: scratch deck `cpdc` (.op, T = 0, 16, 31, BOOST high, OUT at 0.30..0.70 of VDD), tt, ss, ff.

Symptom: boosted, the pump gives x2.4..x3.7 its normal current at ss over the taps (x3.0..x3.8 at
tt, x3.4..x3.9 at ff), and UP - DN at T = 31 reaches +19 % at ss and +11 % at tt with OUT at
0.30*VDD, -8 % at ss at 0.70*VDD. With one unit of amplifier tail it was +27 % (ss) and +18 % (tt).

Cause: x4 puts the outputs at four times the current density with the same devices: at
OUT = 0.2 V the DN device has ~0.16 V across it and is in triode at 4.4 uA/fin, at OUT = 0.47 V (ss)
the UP device likewise; the replica loop then runs out of range (R stays 0.1-0.15 V above OUT).

Fix, partial: BOOST also gives the amplifier three more units of tail (NAT3 with a drain switch),
so its correction range and speed scale with the currents; this took the worst case from +27 % to
+19 % (ss) and +18 % to +11 % (tt). Over taps 1..6 (0.36..0.64 of VDD) the boosted pump matches
within 1.9 % (tt), 6.1 % (ss), 0.7 % (ff) at T = 0 and 16, and within 6.7 / 13.8 / 2.4 % at T = 31.
Normal (unboosted) operation is not affected: within 3.6 % at every corner over the whole range. Not done: larger output devices for BOOST alone (a
separate boost pair per polarity, 8 more transistors), which would also restore the x4.
