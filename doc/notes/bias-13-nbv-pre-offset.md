# bias: NBV sits 0.6-1.3 mV lower once PRE falls than during calibration

Case: found by the pfdcp bench's NBV operating point (pfdcp-04) and measured here at every corner.
The ring is calibrated (band search, gain counts, lock tap) with PRE high, when NBV's filter is
bypassed; in lock PRE is low and NBV settles through the filter (80 Mohm * kr, 10 pF * kc, about
0.8 ms) to a level of its own.

Run: operating points of the bias cell with EN high, SEL = 0, VPRE loaded by 26 pF and NBV by
vco_v2i at VCTRL = 0.4 VDD (scratch decks on the built netlist, `.op`, PRE high and low):

| corner | NBV, PRE high (V) | NBV, PRE low (V) | drop |
|---|---|---|---|
| tt 25 C | 0.29107 | 0.29004 | 1.03 mV |
| ss 125 C | 0.26777 | 0.26702 | 0.75 mV |
| ff -40 C | 0.30255 | 0.30126 | 1.29 mV |
| tt 125 C | 0.25660 | 0.25599 | 0.61 mV |
| ff 125 C | 0.25065 | 0.25008 | 0.57 mV |

The pfdcp bench read the ring about 1.2 % slower at tt with the lower NBV (pfdcp-04): the loop
takes it up with VCTRL, but over the filter's time constant after lock, not at calibration, so it
comes out of the drift margin (osc's drift_margin_pct, 5.9 % at least, is measured with PRE high).

Cause: not yet found. The drop is largest cold, so it is not junction leakage through the 80 Mohm;
a gate current of about 13 pA into the 64-fin converter mirror through the filter resistor, or an
offset between the bypass leg and the filtered leg, would each give it.

Fix: not made. Next: find the current (an .op with the filter resistor's current printed), then a
filter whose DC drop is under 0.1 mV (a smaller resistor with a larger capacitor keeps the noise
corner), and osc's drift run with PRE low for the last point. Listed on signoff/pending as
nbv-pre-offset.
