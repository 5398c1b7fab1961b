# Model 05: the loop on the 4x pump and R 2.5k, C1 75p, C2 1.25p, and its target gain

Case (design review G2, H1, H3): the filter of R 10k, C1 25p, C2 1p with a pump of about 10 uA left a
250 ns tail, a third pole at 1.5x the bandwidth, R's noise beside the ring's, and the pump's leakage at
22 ps of static phase at ff 125 C. The filter is now R 2.5k, C1 75p, C2 1.25p (lpf-01) and the pump 4x
(cp-07: unit 3 uA at tt, B = 2). The law's constant TRIM_K = G0 x 0.16 V x 128 ns / 3 uA.

## Runs

The model bench (`signoff sim signoff/kilnpll.toml model --corner X`), one thread a ngspice run, on the
integration of the pump, filter and crossings branches; the figures at other K are the model
(model.corner.figures) rerun on each run's own measured.json with TRIM_K changed, nothing else.

Before the converter's rvt input (commit c62d968's cells, runs integ2-model-*), G0 22 mA*MHz/V (K 150):

| corner | bw (MHz) | peaking | relock | cold lock | jitter | lpf R + cp | preset from 0 V / tap to tap |
|---|---|---|---|---|---|---|---|
| tt | 9.12-9.64 | 1.055 dB | 0.664 us | 2.276 us | 2.15 ps | 1.12 ps | 30.1 / 26.4 ns |
| ss 125 C | 9.52-11.79 | 1.022 | 0.596 | 2.208 | 1.64 | 0.91 | 53.5 / 47.6 |
| ff -40 C | 9.28-9.67 | 1.041 | 0.596 | 2.208 | 2.06 | 1.27 | 16.4 / 14.0 |

With vco_v2i's rvt input (crossings-02; runs integ3-model-*, ff plain integ4-model-ff), by K:

| K (G0, mA*MHz/V) | bw over tt, ss, ff and doubled wires | peaking | relock, worst (tt doubled wires) | codes tt / ss / ff |
|---|---|---|---|---|
| 150 (22) | 8.91-10.55 MHz | 1.073 dB | 0.724 us | 6-7 / 13-14 / 4 |
| 157 (23), kept | 9.60-11.10 | 1.015 | 0.724 | 7 / 13-14 / 4 |
| 164 (24) | 9.85-11.56 | 0.997 | 0.700 | 7-8 / 14-15 / 4 |

Jitter 1.82-2.42 ps at 157 (ring 0.46-0.71, vco_v2i 1.22-1.69, lpf R 0.78-1.11, pump 0.47-0.62 ps, the
last two together 0.91 ps at ss against the 1.5 ps target). BSIM-CMG's default flicker parameters set
the pump's and the converter's 1/f part.

## Choices and attempts

- The preset fits the logic's 20 cycles everywhere (54 ns at ss the worst, 41 ns at the ss-cold
  crossing), so model.corner.preset_cycles is now the logic's fixed count and a slower measured preset
  fails the model bench instead of timing a longer sequence than the logic's (H3).
- G0 22 (K 150) centred the bandwidth before the converter's rvt input raised the lock point's Kvco by
  about 40 %; after it the law's codes fell and relock at tt with doubled wires took 0.724 us, over the
  0.7 us target (the row is 1.0 us).
- Attempt K 164 met 0.700 us, but the logic's changed constant resynthesised differently and the flow's
  setup slack fell to -29 ps on the lock tap's log2 path (flow bench, integ4-flow); K 150 had left
  +6 ps on the RSTB port path (integ-flow). K 157 is the landed logic, whose flow met +23 ps.
- So K stays 157 with G0 23 mA*MHz/V: relock 0.68 us at tt, 0.724 us at tt with doubled wires, inside
  its row and 24 ns over its target after three recorded attempts (150, 157, 164). Above 164 relock
  does not fall further (0.700 us at 168-176 by the model; the cause was not traced).
- The codes sit low at tt (T = 7 of 0..31, 13-14 at ss, 4 at ff -40 C: two codes above the floor's
  spare): the converter's higher Kvco, not a change of the pump's unit, moved them. A unit of 1.5 uA
  with B = 4 would put tt near mid-code; not made.
