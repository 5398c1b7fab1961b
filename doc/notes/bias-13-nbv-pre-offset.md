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

Cause (found since): the bypass switch NS1 (nmos_lvt, l = 20n, 64 fins), off with its gate BY1 at 0 V,
leaks from its NBV terminal to its gate and body (the models have gate-edge tunnelling on, igcmod = 1),
and that current flows from NVD through the 80 Mohm filter resistor. Operating points (scratch decks
on the built netlist, PRE low, a 0 V source in series with NS1's NBV terminal and one with vco_v2i's
NBV pin; EN high, SEL = 0, VPRE on 26 pF, VCTRL = 0.4 VDD):

| corner | current into NS1 | into vco_v2i | NVD - NBV |
|---|---|---|---|
| tt 25 C | 13.8 pA | 0.06 pA | 1.11 mV |
| ff -40 C | 20.7 pA | -0.02 pA | 1.32 mV |
| ss 125 C | 9.1 pA | -0.17 pA | 0.86 mV |

With NS1 at 32 fins (tt) the current halves (6.9 pA) and the drop with it (0.55 mV): it scales with
the switch's width. With PRE high NS1 is on and the drop is under 1 uV.

Fix: not made. A narrower bypass switch (8 fins: about 0.14 mV at tt) slows the bypass's hold of NBV
through CF while PRE is high and the bias's start with it, so it needs the bias's start and preset
runs (bias-12, the model bench's preset) again; a switch whose off state leaves no gate-to-terminal
voltage on the NBV side (a T-switch with its middle node driven to NVD does not: the NBV-side device
still sees its gate at 0 V) is the other way. Then osc's drift run with PRE low for the last point.
Listed on signoff/pending as nbv-pre-offset.
