# vco: vco_v2i's own noise is 11-13 dB above the ring's own at 1 MHz, set by the diode mirror's thermal noise

**Case (design review F10, the converter's part).** With the bias filtered, vco_v2i's own devices
should stay >= 10 dB under the ring's own phase noise at 1 MHz (-89.6 dBc/Hz at 3 GHz), i.e. at or
below -99.6 dBc/Hz.

**Run.** Scratch `.noise` (`.options sparse`) of vco_v2i alone at 1 MHz, with NBV and VCTRL from
noiseless sources at their operating levels (NBV from the bias cell's operating point: the bias's
own noise is the bias cell's case) and VCTRL where the ring runs at 3 GHz. The output is the ring's
starve current in diode units, i = (-gm4*v(VP) + gm6*v(VN))/2 (gm4, gm6 of the VP and VN diodes,
from +-0.2 uA steps at the operating point): headers and footers each set half of the period. It is
referred to the ring frequency through df/dI from two ring points with an ideal current in the VP
diode (tt 25 C, band 24: 30 -> 35 uA, 54.7 MHz/uA; ss 125 C, band 29: 26 -> 30 uA, 47.0 MHz/uA), and
L(1 MHz) = 10 log10((df/dI * i)^2 / (2 * (1 MHz)^2)). The 1/f part comes from BSIM-CMG's default
flicker parameters (the ASAP7 cards carry none), so it is an estimate of form more than of value.

| run | i at 1 MHz | L(1 MHz) at 3 GHz | 1/f part alone | largest sources |
|---|---|---|---|---|
| tt 25 C, first cut | 4.17 pA/rtHz | -75.8 dBc/Hz | -81.9 dBc/Hz | N4 (VP diode) 2.43, N1 2.21, N2 1.77 (1/f 1.39), N6 1.39 pA |
| tt 25 C, now | 3.69 pA/rtHz | -76.9 dBc/Hz | -85.5 dBc/Hz | N4 2.29, N1 1.92, N6 1.30, N5 1.16, N2 1.05, RS 0.67 pA |
| ss 125 C, first cut | 3.99 pA/rtHz | -77.5 dBc/Hz | -83.2 dBc/Hz | N4 2.26, N1 2.02, N2 1.89 (1/f 1.52) pA |
| ss 125 C, now | 3.68 pA/rtHz | -78.3 dBc/Hz | -86.1 dBc/Hz | N4 2.27, N1 1.75, N6 1.35, N2 1.25 pA |

The longer, wider input (l=160n 4 fins) took N2's flicker from 1.4-1.5 pA to 0.26-0.41 pA, and the
floor from NBV fell from 539 to 445 uA/V of diode current per volt on NBV (tt; per volt on VCTRL it
rose from 85 to 103 uA/V, so NBV's noise referred to VCTRL fell from 6.3x to 4.3x). The total moved
by only 1 dB: the thermal noise of the mirror itself dominates, and the target is not met (by 21-23
dB).

**Cause.** The diode that sets VP (N4) and the copy N5/N6 carry 1/9.8 of a stage's header current
and one diode serves all four stages, so their relative current noise, 4kT*gamma*(gm/I)/I, is about
9.8 x 4 = 16 dB above that of the ring's own headers and footers at low frequency; the ring's own
-89.6 dBc/Hz is about what those headers and footers give. At 0.7 V, gm/I can't be made much lower,
so the only lever inside vco_v2i is the diode's current: scaling every device of vco_v2i by k
(diodes 13k fins, mirror ratio 9.8/k) lowers the noise by 10 log10(k) dB.

**Attempt k = 4 (not adopted).** All fins x4, RS 5k*kr: the ring runs as before (ss 125 C, band 29:
within 1.4 %), the noise falls 6.0 dB (tt: 7.37 pA in 4x diode units, -82.9 dBc/Hz), and vco_v2i
draws 4x (about +0.18 mW at tt, +0.4 mW at ff -40 C, tap 7). But the 352 fins on NBV load the bias's
1.5 uA diode: each tap step kicked NBV by up to 7 mV (2 mV now), settling over several ns, which
moves the ring ~1 % in the osc bench's short windows while PRE bypasses the NBV filter. It waits on
the new bias cell (its NBV filter and bypass) and on the jitter budget.

Even a 1:1 mirror (k = 9.8, +0.6 mW) leaves vco_v2i 11-13 dB above -99.6 dBc/Hz (-86.8 at tt, -88.2
at ss). By a brick-wall estimate above a 9 MHz loop bandwidth, vco_v2i's white part gives about 3 ps
rms at 3 GHz (1.7 ps with k = 4): the loop model's jitter must count it, and the -99.6 dBc/Hz
criterion needs a change in how the ring's starve current is set (vco_stage), not in vco_v2i's
sizes.
