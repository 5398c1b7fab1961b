# bias: flicker noise on NBV moved the ring (review F10, bias side)

Runs: scratch deck `noise` (.op, then .noise of v(NBV), v(NB) and the internal diode node NVD with
`.options sparse`; EN high, PRE low, SEL = 3; NBV loaded by the built vco_v2i with VCTRL held at
tap 3, NB by a 16-unit pump mirror). The kit's cards carry no flicker parameters: every 1/f figure
here is BSIM-CMG's default (NOIA etc.). Corners: tt; ss 0.665 V 125 C, kr = kc = 1.2; ff 0.735 V
125 C, 0.8. The .op at ss -40 C does not converge with the supply up (known), so it was not run.

## Case

First cut: NBV was a 2-fin unit diode, no filter. NBV noise at 1 MHz: 30.0 nV/rtHz (tt), 44.6
(ss 125 C); at 31.7 GHz/V of NBV in vco_v2i (the first cut's gain, assumed here; the figure scales
as 1/gain) that is the review's -63 dBc/Hz at 1 MHz. For the bias to sit 10 dB under the ring's own
-89.6 dBc/Hz at 3 GHz, NBV must be under 0.45 nV/rtHz at 1 MHz.

## Cause

Nothing filters NBV below the diode's own pole (~MHz): the flicker and channel noise of the diode,
its PMOS mirror and the reference reach the ring's floor current through the 16x mirror.

## Fix

- RF {80Meg*kr} from the diode node NVD to NBV, CF {10p*kc} on NBV: corner 200 Hz, far below the
  ~9 MHz loop. Far above the corner the resistor's noise current into CF sets the floor:
  sqrt(4kT/R)/(2 pi f C) = 0.23 nV/rtHz at 1 MHz at tt, so R*C^2 is what counts. A 10-50 kHz corner
  (e.g. 200 k, 40 p) leaves ~1.2 nV/rtHz of resistor noise: too much. CF is kept at 10 pF so that
  the start-up charge stays small; RF's IR drop from the pA of gate leakage on NBV is < 0.1 mV.
- NBV's diode is four units (lvt l=80n, 8 fins at 4 Iu): same Vgs as the unit, half the noise
  voltage; the reference runs at 4 Iu on 8-fin devices (RREF 50k*kr) for less flicker on PG.
- Bypass switch NS1 across RF while PRE is high, for ~70 ns after EN rises (RD*CD window), and
  while EN is low (NBV discharged with NVD). Off, its gate is at 0 with both sides at NBV
  (Vgs = -0.3 V). First try slvt 64 fins: NBV at ff 125 C read 0.64 nV/rtHz at 1 MHz (shot noise of
  ~2 nA of leakage into CF); lvt 64 fins: 0.43.
- A fast leg (256 units from PG into 256 diode units at the unit's density, drain switches so each
  leg's current is set by its gate alone, off legs stacked) charges CF while bypassed; it turns off
  2 ns after NS1 opens (RDL, CDL), so no step lands on CF. Attempts: a first version, which turned
  both off together, left a 2.2 mV step on NBV (ss -40 C); one with a T-switch to NBV charged CF
  with a 20 ns time constant (NMOS switches with 0.4 V of gate drive) and its off switch had 0.3 V
  across it, which would have leaked straight across RF; the kept form, with the legs' middle nodes
  left floating when off, let 370 nA of the 512-fin devices' leakage into NVD at ff 125 C, and NBV
  crept 2.5 mV above its bypassed level after release. Now PD is pulled to 0 and ND to VDD while
  the fast leg is off, so both drain switches see Vgs = -0.25 V: 0.1 mV at ff 125 C. The price is
  the two big devices' leakage to the rails: 0.2 uA at tt, 2.6 uA at ss 125 C, 5.0 uA at ff 125 C,
  also with EN low (the first cut: 5 nA, 0.14 uA, 0.3 uA).

## Result

NBV noise (nV/rtHz) at 1 kHz / 10 kHz / 100 kHz / 1 MHz / 10 MHz:

| | first cut | this cell |
|---|---|---|
| tt | 170 / 61 / 34 / **30.0** / 29.6 | 225 / 23 / 2.3 / **0.229** / 0.02 |
| ss 125 C | 237 / 86 / 50 / **44.6** / 44.1 | 212 / 21 / 2.1 / **0.214** / 0.02 |
| ff 125 C | 147 / 59 / 41 / **38.3** / 38.0 | 398 / 43 / 4.3 / **0.430** / 0.04 |

At 31.7 GHz/V, 0.21-0.23 nV/rtHz at 1 MHz gives L(1 MHz) = -106 dBc/Hz at 3 GHz (tt, ss 125 C),
16 dB under the ring's own -89.6; ff 125 C: -100.3 dBc/Hz, 10.7 dB under. If vco_v2i ends with a
different NBV gain, the margin moves by 20*log10(31.7 GHz/V / gain). (A plot of these curves was made by a scratch script and is not kept.) Below ~20 kHz the filter's resistor noise exceeds the first cut's, deep
inside the loop bandwidth, where the loop suppresses the ring's FM by ~(f/9 MHz)^2.

NB, the pump's unit, is not filtered: 24.4 nV/rtHz at 1 MHz at tt, 35.4 at ss 125 C, 30.1 at ff
125 C (first cut: 30.0 and 44.6). NB sets the pump current, whose noise the loop filter shapes; the
model bench should count it through the pump's gain.
