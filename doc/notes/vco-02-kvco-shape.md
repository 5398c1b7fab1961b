# vco: first control-voltage converter gave a Kvco/f slope that fell 3:1 across the range

**Design.** vco_v2i made I = I_floor + I(NMOS) - I(PMOS), with floor 12 units (18 uA), an NMOS slvt and
a PMOS slvt input (1 fin each, l=80n), and 8-fin diodes.

**Failure.** Scratch band sweep, tt, BAND 31, taps 0..7, transistor level. The frequency went
2.26, 2.56, 2.88, 3.21, 3.51, 3.78, 3.99, 4.17 GHz, so Kvco/f fell from 3.1 /V at V_lo to 1.06 /V at
V_hi. Ring runs with the starve current stepped (ideal current into the diodes), combined with DC
sweeps of the converter, put the same converter at 1.3-6 /V at ff -40 C. The floor was too small
beside the inputs' transconductance, and both factors of Kvco/f fall as VCTRL rises: d ln I / dV
because I grows, and d ln f / d ln I because the ring starves less.

**Rejected alternative.** An NMOS-only input cannot hold the low end. At V_lo = 0.2 V (ss, -40 C) an
slvt NMOS sits deep below threshold (0.2 uA per fin, ~18 uA/V), so Kvco/f there would be ~0.4 /V or
less. The PMOS input is strong just where the NMOS is weak, so their sum has a nearly flat slope over
0.3..0.7 VDD, and the range tracks VDD ratiometrically.

**Fix.** A model (ring f(I) from the stepped-current runs times the converter's DC I(VCTRL), 5 corners)
was used to choose the sizes: floor 20 units, NMOS slvt 1 fin l=40n, PMOS lvt 1 fin l=320n (weak and
long: it only props up the low end), 16-fin diodes. The next tt sweep gave 0.86-1.31 /V. See
vco-05-coverage-ss.md for the last step (floor 16 units, 13-fin diodes).
