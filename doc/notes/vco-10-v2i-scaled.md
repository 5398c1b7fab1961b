# vco_v2i: every device scaled 8x to cut its noise, tried and not kept

Case: design review F10's second half and the jitter row. With the bias's NBV filtered (bias-11),
vco_v2i's own diode noise is the largest source: the model bench at tt gave L(1 MHz) = -72.7 dBc/Hz
at 3 GHz from vco_v2i against -88.3 from the ring's nodes, and the model put 8.9 of the 9.3 ps rms
(10 kHz-100 MHz, 6 GHz) on vco_v2i (model bench, tt, after vco-08's converter).

Attempt: every vco_v2i device 8 times wider (RS an eighth), the same current densities, so the
same ring frequency and temperature behaviour; by vco-09's scaling the diodes' noise in the ring falls
10 log 8 = 9 dB, which would bring the model's jitter near 4 ps, for about 0.4 mW more at tt.

Result: not verified. The model bench's ISF run at tt stopped with "the kicked ring lost step with the
reference ring (a lead over a quarter cycle)": the two rings of that deck share VCTRL and NBV through
1 kohm each, and with the larger converters they no longer ran in step. The cause was not found in the
time there was, and the change was taken back; the jitter row stays on signoff/pending.

Next: find why the ISF deck's two rings part (a shared node's coupling through the larger gates is
the first suspect: give each ring its own source resistors), then rerun the model bench with the
scaled converter; or a converter per stage, which vco-09 names.
