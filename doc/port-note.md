# Port note: a 120 GHz LC loop ported to ASAP7

kilnpll keeps the technique of "CMOS 120 GHz Phase-Locked Loops Based on Two Different VCO
Topologies" (Yoo and Rieh; section II, Circuit Design): the oscillator runs at half the output, a
doubler makes the output, and the divider counts the fundamental, which saves a divider stage and
gives the noise of the slower oscillator. The paper's loop is 65 nm CMOS at about 120 GHz: an LC
cross-coupled or Colpitts oscillator near 60 GHz, a common-source doubler, an injection-locked
divider and nine CML divide-by-two stages, a falling-edge PFD, a charge pump and a second-order
filter. Three of its blocks change here, for reasons of the target (a 4.0-6.0 GHz core clock from
250 MHz, so a 2.0-3.0 GHz fundamental) and of the kit: ASAP7's models are FinFETs only (nmos and
pmos in lvt, rvt, slvt and sram flavours), with no inductor or varactor, and the project's R and C
are ideal.

## The three changes

The blocks side by side, the paper's as its section II and figures describe them, kilnpll's as its
netlists hold them (`cells/`, `spice/vco.spice`; `tests/test_port_note.py` checks this table's
numbers against the built netlists):

| block | the 120 GHz paper | kilnpll |
|---|---|---|
| oscillator | LC cross-coupled tank (VCO1) or differential Colpitts (VCO2) near 60 GHz, differential output (section II, Fig. 2) | ring of 4 pseudo-differential starved stages, the last fed back crossed; inverters 128 fins, keepers 64, header and footer 512; I from stage 1, Q from stage 3, CK from stage 2 |
| tuning | one varactor pair on the tank, Vtune 0-1.5 V (section II) | VCTRL through vco_v2i to the headers and footers, and a 5-bit bank on each of the 8 ring nodes: 6.2, 11.684, 22.52, 43.86, 86.088 fF x kc behind PMOS switches of 8, 16, 32, 64, 128 fins; a set BAND bit removes its capacitor, so frequency rises with BAND |
| doubler | common-source pair driven by the fundamental, drains joined; the second harmonic taken at the common drain, where the fundamental cancels (section II) | static XNOR of I and Q, 8 devices (slvt, PMOS 4 fins, NMOS 3), its inputs from 8 tap buffers of 64 + 64 then 32 + 32 fins, into an output buffer of 7 + 5 then 72 + 54 fins |
| divider | V-band LC injection-locked divider with its own varactor (Fig. 4), then 9 CML divide-by-two stages: 1024, fixed (section II) | 3 modular 2/3 cells of TSPC flops, 84 transistors, N = 8 + 4 P2 + 2 P1 + P0, 8 to 15 (8 to 12 used); beside it a 10-bit gain counter of static master-slave bits, 166 transistors |

The figures, each of kilnpll's with its run and corner (osc, oscmm, pfdcp and loop benches on
transistors; the model fed by the model bench's block runs; "CI" is the sign-off run on 5f845fd of
`doc/margins.md`), each of the paper's with its place:

| figure | the 120 GHz paper | kilnpll |
|---|---|---|
| range | VCO1 118.1-121.2 GHz over Vtune 0-1.5 V, 2.6 % (section III, Fig. 7); PLL1 locks 119.84-122.61 GHz (section III, Table 1) | output 2.03-10.03 GHz over 32 bands (osc, tt); 1.48-7.07 GHz at ss 125 C, 2.86-14.24 GHz at ff -40 C (osc, CI): 4.0-6.0 GHz covered at every corner |
| Kvco | 2.1 GHz/V at the output, 0.017 /V of the frequency (the chord of Fig. 7) | 5.76 GHz/V at the 3.0 GHz ring, 11.5 GHz/V at the output, 1.9 /V (pfdcp, tt, band 27); least Kvco/f of any band 1.09 /V (osc, ss 125 C; osc-06) |
| band step | one band | 2.2-6.7 % at tap 3, each band spanning 45-47 % over taps 0..7 (osc, tt: the datasheet's band table); least overlap 304 % of a step (osc, ss 125 C, CI) |
| phase noise, jitter | PLL1 locked, -59.2 dBc/Hz at 10 kHz, -104.5 at 10 MHz (section III, Fig. 10, Table 1) | ring free-running at 3 GHz, 1 MHz: -88 dBc/Hz from the ring's nodes, -72.7 from vco_v2i (model bench, tt; model-bench-09, vco-10); 9.37 ps rms, 10 kHz-100 MHz at 6 GHz (model, tt; 9.00 at ss and ff, CI): **misses the 5 ps row** |
| output | PLL1 -8.6 dBm (section III, Table 1) | rail to rail at the 50 fF spine, 20-80 % edges 14.3 / 14.2 ps at tt, 21.1 / 20.3 ps at ss 125 C (dbl-01: block bench, stand-in taps) |
| doubler power | inside VCO1's 66 mW with its core and buffers (section III) | dbl 5.5 uW, output buffer and spine 0.182 mW (dbl-01, tt, 6 GHz out) |
| alternate period | not given | under 0.001 ps with ideal quadrature inputs (dbl-01, 40 runs); 5.92 ps at tt, 6.22 at ss, 5.67 at ff, worst of 20 mismatch seeds at 4 GHz (oscmm, CI): **misses the 4 ps row** |
| divider range | ILFD locks over about 10 GHz near 60 GHz at about 0 dBm in (section III, Fig. 8) | all five ratios from 0.5 GHz (ss 125 C) or 0.7 GHz (ff 125 C) to 9 GHz, the highest tried (div-01); div_err 0 at every corner up to the ring's fastest point, 7.1 GHz at ff -40 C (osc, CI) |
| divider power | ILFD core 6 mA from 0.8 V, its buffer 6 mA from 1 V (section III) | 4.2 uW at 3 GHz, N = 12, with the idle counter; 12.1 uW counting (div-01, tt) |
| loop | 59.18 MHz reference (Table 1); PLL1 127.3 mW (section III, Table 1) | 250 MHz reference; bandwidth 10.8-11.5 MHz, peaking 0.91 dB (model, tt); 2.83 mW in all (loop, transistor run, tt, 6 GHz), of it the ring's four stages 1.23 mW and vco_v2i about 1.2 mW (the loop bench's supply meters; datasheet, section 5) |

## Oscillator: LC tank with varactor -> four-stage banded ring at half the output

- Range. The fundamental must span 2.0-3.0 GHz, 40 % of its centre, and carry the process and
  temperature spread on top: at band 0, tap 0 the output reads 1.48 GHz at ss 125 C and 2.86 GHz at
  ff -40 C against 2.03 GHz at tt. The paper's tanks tune 2.6 % (VCO1) on one varactor pair; a tank
  needs the inductor and varactor that ASAP7 does not model. A starved ring tunes widely on current
  alone (the ring of "Design of Phase Locked Loop in 180 nm Technology", section II.C, spans
  1.066-3.731 GHz over 0.4-1.8 V), but at 0.7 V VCTRL has only taps 0..7, 0.21-0.49 V. So the bank
  carries the range and the spread, the band search sets it, and VCTRL trims inside one band, which
  keeps Kvco/f near 2 /V (pfdcp) and with it the gain that the pump trim corrects.
- Quadrature for free. In a four-stage differential ring each stage is an eighth of the period, so
  stage 1 and stage 3 are 90 degrees apart: the I and Q that the doubler needs (a three-stage
  ring, as in the 180 nm paper, has no such pair). An LC oscillator needs a second tank or a
  polyphase network for that; the paper's doubler needs only the differential fundamental.
- Noise, the price. A ring's phase noise is far above a tank's. On the first cut the jitter row was
  missed by the converter: vco_v2i's single diode pair at 1/9.8 of a stage's header current gave
  8.9 ps of 9.37 (vco-09). With the ring at 4x and vco_v2i at 32x (its diodes at 3.25 of a first-cut
  header's current) the ring's own nodes give -95.1 dBc/Hz and vco_v2i -86.3 dBc/Hz at 1 MHz (3 GHz,
  tt), and the jitter is 2.46-3.11 ps at the three corners, vco_v2i's share 1.46-1.88 ps (model
  bench, vco-11). The loop (10.8-11.5 MHz at tt, model) suppresses only the noise inside its bandwidth.

## Doubler: common-source pair with a common drain -> XOR edge combiner

- The paper's doubler turns the fundamental's sine into drain current and takes the second harmonic
  at the joined drains, where the fundamental cancels (section II); its output is a current, which
  becomes swing in the load it drives. Driven by the ring's rail-to-rail square waves (an argument;
  no such doubler was simulated here), one device of the pair is always fully on and the summed
  current is flat but for a notch at each crossing: a pulse train that needs a resonant load to
  become a clock, and the kit has no inductor.
- Logic does it at full swing: the XNOR of I and Q (the cell's OUT; the spine is in phase with it)
  changes at each edge of either, twice the ring's rate, at 50 % duty when I and Q are 90 degrees
  apart, and the output buffer drives the 50 fF spine rail to rail. The 8 devices are symmetric:
  each of IP, IN, QP, QN drives one NMOS and one PMOS, and the cell maps onto itself under
  IP <-> IN, QP <-> QN, so with matched inputs alternate periods are equal (dbl-01).
- The cost: every output edge is an input edge. Rising spine edges come from Q's, falling ones from
  I's, so fall-to-fall periods carry twice I's duty error and rise-to-rise twice Q's (dbl-01). With
  threshold mismatch the first cut's ring stages carried 50-63 % of its variance and its 16 + 16-fin
  tap buffers 33-41 % (oscmm-02), and the row missed at every corner (5.65-6.40 ps worst of 20). With
  every device of the stages and tap buffers at 4x its fins and current the worst of 20 is 2.48-2.94
  ps at tt, ss and ff (oscmm-05); the doubler and output buffer, not scaled, now carry 23-40 % of
  the variance. The duty trim on I and Q (oscmm-04, a bound of 2.11 ps) is not built.

## Divider: injection-locked divider + nine CML stages -> one TSPC programmable divider

- The paper's first divider input is the 60 GHz fundamental, so an ILFD comes first, with a
  varactor of its own to align its narrow locking range with the oscillator (section II); the CML
  chain follows at 30, 15 and 7.5 GHz, where the paper sizes and biases its first three stages for
  speed (section II), and the ratio is fixed at 1024.
- Here the fundamental is 2.0-3.0 GHz in the product and 7.1 GHz at the fastest band (ff -40 C), and
  TSPC flops at 0.7 V divide all five ratios to 9 GHz (div-01, the highest tried). The ratio must
  step by one (250 MHz at the ring, 500 MHz out), so three 2/3 cells make N = 8..15 in one chain,
  with no locking range to align and no bias current: 4.2 uW (div-01) against the ILFD core's
  4.8 mW (6 mA at 0.8 V). TSPC is also the divider of the 180 nm paper (section II.D), for its power
  and speed.
- A TSPC node floats while its clock rests, so its lowest clock is set by leakage: 0.5 GHz at ss and
  0.7 GHz at ff, both 125 C (div-01). The gain counter, whose count must hold while GATE is low and
  the logic reads it, is therefore static master-slave, not TSPC: a TSPC bit loses a third of VDD in
  20 ns at ss 125 C (div-04).

## Kept

The falling-edge PFD, the charge pump and the second-order filter keep the paper's roles (section
II). Here the PFD resets through a NAND with a 7-stage reset loop, so both outputs reach full level
at zero phase error (no dead zone, as the delay in the reset path of the 180 nm paper, section
II.A); the pump's current is trimmed from the measured band gain; the filter (R 2.5k, C1 75p, C2 1.25p)
has a preset from the bias's VPRE and a gear shift that halves R while the pump is boosted.
