# Crossings 03: `make crossings` on the 4x pump, the new filter and vco_v2i's rvt input

Runs: the six runs of `make crossings` (each `signoff sim signoff/kilnpll.toml BENCH` at the crossed
point with -j 1, one folder a run, build/crossings-BENCH-CORNER), on commit 1a1240e's cells (the pump of
cp-07, the filter of lpf-01, the VPRE stage of bias-14, the NBV bypass of bias-15, vco_v2i with the rvt
input of crossings-02) with K 157. Five ran there together; the model bench at the ss-cold point ran
on d859260 (the same cells), after two fixes of its decks' operating points below.

| point | bench | figures | rows | CPU min |
|---|---|---|---|---|
| ss -40 C, 0.665 V, kr = kc = 0.8 | pfdcp | static_phase 2.06 ps, ref_spur -69.6 dBc, pump_leak_na -0.40 | met | 3.17 |
| ff 125 C, 0.665 V, kr = kc = 1.2 | pfdcp | static_phase 10.23 ps, ref_spur -62.6 dBc, pump_leak_na +21.4 (0.1 % of Icp: about 37 nA) | met (row 20 ps) | 1.30 |
| ss -40 C | osc | drift_margin +1.79 %, search_margin 20.1 %, fout 2.657-11.69 GHz, overlap 401.6 %, div_err 0, gain_count_err 0 | met | 6.06 |
| ff 125 C | osc | drift_margin 31.2 %, search_margin 45.4 %, fout 1.561-10.75 GHz, overlap 980.9 % | met | 9.77 |
| ss -40 C | model | bw 7.05-7.40 MHz, peaking 1.28 dB, relock 0.668 us, cold lock 2.28 us, jitter 1.87 ps, preset 41.4 / 30.3 ns, T = 13 | met | 7.74 |
| ff 125 C | model | bw 10.38-11.53 MHz, peaking 0.955 dB, relock 0.708 us, cold lock 2.32 us, jitter 3.05 ps, preset 32.5 / 28.3 ns, T = 6 | met | 2.66 |

Every row holds at both crossings. Against the design's own targets: the static phase at ff 125 C is
10.2 ps against 5 (the off source nodes' stored charge: cp-07; signoff/pending static-phase-target),
and at ss -40 C the trimmed loop is slow, 7.05-7.40 MHz against 8-12 with 1.28 dB of peaking against
1.2: cold, vco_v2i's rvt input is off, so the lock point's Kvco falls under the taps' chord that the
law counts and the trimmed gain is low (the first cut's first filter gave 1.60 dB there, H1). Listed on
signoff/pending as crossing-targets.

## Failures met and mended

- The model bench at ss -40 C stopped in noise_fm (bias and vco_v2i .noise): its operating point failed
  by source and by gmin stepping. spicerun.run_analysis now runs such a deck once more from the .nodeset
  of a ramped start (ramp_guess, as pfdcp's decks: pfdcp-07), and fails if that fails.
- Then pfd_pulse's operating point failed on the supply's 0.2 % start; it now runs again from 0 V (uic)
  where, and only where, that operating point fails.
- Both fallbacks print a `#` line and act only on a failed operating point (tests/test_blocks.py).
