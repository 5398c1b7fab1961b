# Port note: from a 120 GHz LC loop to a 4-6 GHz ring loop on ASAP7

kilnpll keeps the technique of "CMOS 120 GHz Phase-Locked Loops Based on Two Different VCO
Topologies" (Yoo and Rieh; section II, Circuit Design): the oscillator runs at half the output, the
output comes from a frequency doubler, and the divider is driven by the fundamental, which saves a
divider stage and gives the noise of the slower oscillator. The paper's loop is a 65 nm CMOS
millimetre-wave design: LC and Colpitts oscillators near 60 GHz, a common-source doubler whose
common drain carries the second harmonic, an injection-locked divider followed by nine CML
divide-by-two stages (1024 in all), a falling-edge PFD, a charge pump and a second-order filter.
Three of its blocks change here, for reasons of the target and of the kit.

## Oscillator: LC tank with varactor -> four-stage banded ring

- The target is a 4.0-6.0 GHz core clock, so the fundamental is 2.0-3.0 GHz: a 40 % range, where the
  paper's VCOs tune 3 % (121.2-125.1 GHz over 0-1.5 V, its Fig. 3). A varactor-tuned tank cannot
  span 40 % with usable gain, and ASAP7 has no inductor, varactor or thick-metal model to build one.
- A ring also gives quadrature for free: a four-stage differential ring has outputs 45 degrees apart,
  so stages 1 and 3 are I and Q, which the doubler below needs. An LC tank needs a second tank or a
  polyphase network for that.
- The range is covered by a 5-bit binary capacitor bank on every ring node (a set bit removes its
  capacitor, so frequency rises with BAND), and VCTRL trims within a band. A ring's phase noise is
  far worse than a tank's; the loop's bandwidth (6-14 MHz from a 250 MHz reference; the paper's
  reference is near 60 MHz, section III) suppresses it, and the jitter row (5 ps rms) is set for a core clock, not for a
  QAM carrier.

## Doubler: common-source pair with a common drain -> XOR edge combiner

- The paper's doubler sums the drain currents of a differential pair so that the fundamental cancels
  at the common drain and the tuned load picks out the second harmonic. That relies on a resonant
  load and on sine-like drive; at 4-6 GHz with no inductor the summed current would be a rectified
  sine with a large fundamental residue and a small, load-dependent swing.
- A ring gives full-swing square waves, so the digital equivalent serves: XOR of I and Q changes
  state at each edge of either, which is twice the rate, with rail-to-rail edges that drive the clock
  spine through inverters. The cost is that every output edge inherits its input edge's timing, so
  I/Q skew and duty errors appear as alternate-period error; hence the symmetric XOR, the 16-fin tap
  inputs and the alt_period rows.

## Divider: injection-locked divider + nine CML stages -> one TSPC programmable divider

- The paper needs an ILFD because its first divider input is 60 GHz, beyond static logic, and the
  ILFD needs its own varactor to stay within a narrow locking range; the CML chain follows because
  30, 15 and 7.5 GHz are still too fast for rail-to-rail logic in 65 nm.
- Here the fundamental is 2.0-3.0 GHz (up to ~5 GHz at the fast corner's top band), well within a
  true single-phase-clock divider in a 7 nm FinFET at 0.7 V; N is 8-12, so one chain of three
  divide-by-2/3 cells replaces both the ILFD and the CML chain, is programmable (the paper's ratio is
  fixed at 1024), has no locking range to align, and draws no static current. The same clock feeds the
  10-bit TSPC gain counter that the calibration reads.

## Kept

The falling-edge PFD, the charge pump and the passive second-order filter keep the paper's roles;
here the pump's current is trimmed from the measured band gain, the filter's preset and gear shift
serve a fast calibrated start, and the PFD's reset has a delay against a dead zone (as in "Design of
Phase Locked Loop in 180 nm Technology").
