# bias: the VPRE buffer's output stage for 91 pF, and where VPRE idles

Case: the buffer's push-pull output (NPO pmos_rvt 128 fins, NNO nmos_rvt l=40n 40 fins, sink switch
NSW nmos_lvt 56) was sized for 26-41 pF (bias-08: about 500 uA source, 360 uA sink at ss). With C1 +
C2 at 76 pF x kc (91 pF at kc = 1.2, lpf-01) and the lpf's stronger PRE switch, VPRE slews on the
whole load: from 0 V to tap 7 at ss that is 42 pC, and 7 to 0 took 63 ns on the old stage with a
192-fin lvt switch (scratch: VPRE 63.0 ns, X 70.3 ns at ss).

Fix: NPO 320 fins, NNO 100, NSW 128 (x2.5, x2.5, x2.3). VPRE reaches its tap in 1-27 ns over all
moves and corners (ss 125 C, 7 to 0: 26.6 ns; 0 V to 7: 18.7 ns), and X then follows through the
lpf's switch (lpf-01). The input stage, the reference, NS1, the NBV filter and the fast leg are
unchanged; VPRE - tap is the same as before to 0.03 mV (ss: -0.45 .. +2.99 mV over taps 0..7; tt
-0.21 .. +1.22; ss -40 C -0.31 .. +0.56).

Hazard found on the way: with PRE low the stage is off (B at VDD, NPO off, NNO on, NSW off) and
VPRE floats where NPO's leakage (rvt pmos, Vsg = 0) meets NSW's (lvt nmos, Vgs = 0), hundreds of nA
each at 125 C. The lpf's open switches leak by how far VPRE sits from the taps (lpf-01), so the
ratio of NSW to NPO sets the filter's leakage. Operating points (bias + lpf, PRE low, VCTRL = M = X
held at each tap; nA out of the filter, taps 0..7), NPO 320, NNO 100:

| NSW | idle VPRE, ff 125 C 0.665 V / ss 125 C / ss 125 C 0.735 V | ff 125 C, 0.665 V | ss 125 C |
|---|---|---|---|
| lvt 112 | 0.29 / 0.49 / 0.54 V | -0.39 .. +4.42 | -5.38 .. -2.65 |
| **lvt 128** | 0.22 / 0.42 / 0.46 V | -0.15 .. +4.96 | -0.79 .. +2.00 |
| lvt 144 | 0.16 / 0.34 / 0.38 V | +0.82 .. +6.31 | -0.24 .. +2.59 |
| lvt 160 | 0.12 / 0.27 / 0.31 V | +3.60 .. +9.72 | -0.16 .. +2.80 |
| rvt 160 (NPO 256, NNO 80) | 0.58 / 0.59 V / not run | -130 .. -122 | -105 .. -100 |

128 keeps idle VPRE at or under the middle taps at every point tried (tt 0.03, ff -40 C 0.01, tt
125 C 0.31 V) with the least leakage at ff 125 C; an rvt sink leaks less than NPO and VPRE rises to
0.58 V, where the lpf's open pmos carries about 100 nA into the filter. The figures are for the
lpf of lpf-01 with the VCTRL switch at lvt 8 (the 16-fin rvt / lvt switch: -0.12 .. +5.13 at ff
125 C).

Locked state (operating points, EN high, PRE low, SEL at tap 4, vco_v2i at VCTRL = tap 4): NB and NBV
the same as before to 0.02 mV at tt, ss 125 C, ff 125 C (0.665 and 0.735 V). The bias cell's supply
current: 18.792 -> 18.795 uA at tt (13.16 uW), 15.62 -> 15.77 uA at ss 125 C, 14.48 -> 14.76 uA at
ff 125 C 0.665 V, 22.77 -> 23.07 uA at ff 125 C 0.735 V: the larger off NPO / NSW leak 0.1-0.3 uA
more at 125 C (+1 to +2 %), under its 80 uW. The lpf's own supply current (its inverters, switch
gates): 0.42 -> 1.40 nA at tt, 15.9 -> 53.0 nA at ff 125 C, 0.665 V.

Runs: scratch decks in build/scr on the built netlists (preset deck of lpf-01, operating points
`leak`, `power`), ngspice 45, one thread; and the model bench of lpf-01.

Not run: the bias's .noise and start-up decks of bias-12 (the stage is off in lock and its input
unchanged), random offsets, EN low with the larger stage.
