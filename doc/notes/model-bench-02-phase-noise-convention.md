# model bench: Hajimiri's formula gives L(f), not the one-sided S_phi the model reads

**Case.** The ring nodes' phase noise for the measured dict (`noise.vco_sources`, one-sided S_phi in
rad^2/Hz at the ring's fundamental, model-interface.md).

**Failure (caught before a figure was printed).** The formula as quoted for the bench,
Gamma_rms^2 (i^2/df) / (2 q_max^2 (2 pi f)^2), is Hajimiri and Lee's single-sideband L(f). Written
into S_phi it would halve every ring source, 3 dB low, about 30 % of the ring's jitter.

**Cause.** d(phi)/dt = Gamma(x) i(t)/q_max. For a constant Gamma and white i of one-sided density S,
S_phi = Gamma^2 S / (q_max^2 (2 pi f)^2) exactly; the cyclostationary case replaces Gamma^2 S by the
cycle mean of Gamma^2 S (white, all harmonics folded) and by (mean of Gamma sqrt(S))^2 for the part
near DC (flicker through Gamma_dc). L(f) = S_phi/2.

**Fix.** `benches/isf.py` computes S_phi from g = Gamma/q_max measured directly (phase step over kick
charge), so q_max never enters the noise; Gamma_rms and Gamma_dc are printed with q_max = C_node *
VDD, C_node from the kick's immediate step (an estimate: the node starts to discharge within the
kick). tests/test_blocks_isf.py holds the constant-Gamma answer, the zero-Gamma_dc case (no flicker
up-conversion) and the case where noise at the ISF's peak counts more than at its zero. The notes of
the measured dict say S_phi is one-sided and L = S_phi/2.

**Approximations stated in the dict's notes.** The eight ring nodes are counted alike (by symmetry)
and as independent sources, although a stage's starve device feeds both of its outputs; the bias and
vco_v2i noise at VN is referred to VCTRL through VN's own gain, which counts vco_v2i's VN mirror
(which moves VN but not VP) as if it moved both.
