# bias: the buffer lost its gain at the top taps

Run: the buffer alone, VPRE loaded by the built lpf, .op at every tap (scratch deck `bufdc`, tt/ss/ff).

First cut: the PRE switch was the tail itself (nmos_lvt l=20n, 2 fins, gate at PRE, in triode).

Symptom: VPRE - tap ran from -0.5 mV at tap 0 to +139 mV at tap 6 and +204 mV at tap 7 (tt); ss and
ff alike (+190 and +211 mV at tap 7).

Cause: a tail in triode is a resistor, so the pair's current rose about tenfold from tap 0 to tap 7
(tail node 13 mV to 143 mV at tt). The mirror diode's Vsg rose with it, the input pair's drains were
left too little voltage above the tail node, the pair left saturation, and the first stage had no
gain left: B fell to 0.24 V at tap 7, far from the output stage's trip at about 0.36 V.

Fix: a tail of constant current, NTL mirrored 4:1 from the diode NTD, which RTD feeds with
(PRE - Vgs)/(200k*kr), about 2 uA, only while PRE is high. A longer rvt switch as the tail
(l=100n) was tried on the way and still left +5 mV at tap 7 (tt, ff).
