# model bench: the output path's additive noise, first read half of the tap buffers' share, and slow

**Case.** `benches/additive.py`, tt: two output paths (tapbufs on I and Q, dbl, outbuf, spine) driven
by the same ring-like sources (the kick run's period, 333.5 ps, and R1P's slope, 9.7 V/ns), charge
kicks of +-0.2 fC on path A's nodes at 11 offsets after I's rising and falling crossings, and
.noise of each node at the kicks' bias points.

**Failure 1.** The tap buffer nodes' sensitivity after I's falling crossing read 0.01-0.04 ps/fC
against 1.8-3.5 ps/fC after its rising crossing; averaging the two edges halved the tap buffers'
share (per-edge jitter of the buffer's inner node 31.6 fs, against 44.7 fs counted right).

**Cause.** The doubler's output crossing after I falls is timed by IN's path (R1N rises as R1P
falls), not I's: each tap buffer times the output only on its input's rising edge, and for every
output crossing one buffer does.

**Fix.** Tap buffer nodes count their rising-edge sensitivity for every output crossing; the
doubler's and the output buffer's nodes count both directions (their sensitivities after rising and
falling I agree within 15 %).

**Failure 2.** The first noise deck held one cell copy per bias point (110 copies) and ran 110 .noise
analyses, each over the whole deck: 136 CPU seconds.

**Fix.** One cell per node; its holding sources are altered to each bias point's voltages before
each .noise: the whole additive part (kick run at 3 ps and noise) costs 12-17 CPU seconds.

**Figures (tt, per output edge, white):** tap buffer inner node 44.7 fs, tap buffer output 22.7 fs,
doubler output 75.7 fs, output buffer inner node 49.3 fs, spine 16.2 fs; 104 fs rss. L(1 MHz) at the
6 GHz output: -151.6 (tap buffers), -147.6 (doubler), -148.5 (output buffer) dBc/Hz.
