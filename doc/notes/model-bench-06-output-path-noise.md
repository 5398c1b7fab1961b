# model bench: the output path's additive noise, first read half of the tap buffers' share, and slow

**Case.** `benches/additive.py`, tt and ss: two output paths (tapbufs on I and Q, dbl, outbuf, spine)
driven by the same ring-like sources (the kick run's period, 333.5 ps at tt, and R1P's slope,
9.7 V/ns), charge kicks of +-0.2 fC on path A's nodes, first at 11 offsets from -10 to +90 ps after
I's rising and falling crossings, the output crossing after I's taken as the one moved; .noise of
each node at the kicks' bias points.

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

**Failure 3.** At ss with doubled wires the sensitivities had not died out at the window's ends
(output buffer inner node -2.6 ps/fC at -10 ps against -7.2 at its peak; the spine node's dropped
from 0.67 to -0.02 ps/fC between 70 and 80 ps): the path's delay (about 90 ps) exceeds the quarter
cycle between output crossings (83 ps), so the crossing "after I's" was at times the one before.

**Fix.** Each node is kicked at 32 offsets over a whole ring cycle, and every output crossing in the
half cycle after a kick counts (the sum of (dt/q)^2, and of dt/q for the rising ones). A tap buffer
times one output edge a cycle; the doubler's and output buffer's nodes take part in all four, so
their variance is divided among four edges (their near-DC share among the two rising ones).
tests/test_blocks_isf.py holds the known answer and the division. Cost: 42 CPU seconds (tt,
machine shared).

**Figures (tt, per output edge, white), first method:** tap buffer inner node 44.7 fs, tap buffer output 22.7 fs,
doubler output 75.7 fs, output buffer inner node 49.3 fs, spine 16.2 fs; 104 fs rss. L(1 MHz) at the
6 GHz output: -151.6 (tap buffers), -147.6 (doubler), -148.5 (output buffer) dBc/Hz.

**Figures (tt, per output edge, white), final method (signoff run):** 44.9 fs (tap buffer inner
node), 29.7 fs (tap buffer output), 71.3 fs (doubler), 57.1 fs (output buffer inner node), 15.5 fs
(spine); 107.1 fs rss, 118.6 fs with wires and spine doubled.
