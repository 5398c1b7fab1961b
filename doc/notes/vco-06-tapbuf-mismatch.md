# vco: 8-fin tap buffers exceeded the 0.35 ps per-edge budget

**Design.** tapbuf first inverter 8+8 fins, second 4+4 fins (l=20n, lvt).

**Failure.** Scratch sensitivity runs in the full ring, tt, BAND 24, centre tap (2.97 GHz),
transistor level: each tap-buffer device's threshold (DELVTRAND) was shifted by 10 mV and the IP
edge measured against QP. With sigma = 15 mV/sqrt(nfin) the per-edge sigma came to 0.41 ps rising and
0.36 ps falling. The input stage dominates: the starved ring node slews only ~14 mV/ps, so 0.07 ps
per mV. A seeded run (10 seeds, mismatch on the taps only) agreed: sigma of the IP-to-QP skew 0.50 ps,
about 0.36 ps per buffer.

**Fix.** Input inverter 16+16 fins, output 8+8 (fanout 2). The rerun gave 0.28 ps rising and 0.25 ps
falling at tt, 0.19/0.18 ps at ff -40 C and 0.43/0.34 ps at ss 125 C with the same BAND 24, where the
ring runs at only ~2.1 GHz; at ss the ring reaches 3 GHz in band 30, with faster edges. The extra load
(16 more fins per ring node) was paid back by cutting the fixed load from 6.45 fF to 5.45 fF per side.
