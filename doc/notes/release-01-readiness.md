# release-01: what stands in the release's way

Run: `signoff run signoff/kilnpll.toml --release` on a clean clone of 9c7f644 (the commit of the
landing's CI; what came after it changes documents and signoff/pending's words only), 03:50-04:14
on 2026-12-22, 127.4 CPU minutes of user time, 24.4 minutes on 8 cores.

Verdict: SIGNOFF FAIL. The faults check passed (4 of 4). The spec check passed 36 of 40 items; the
release bars fail the four rows that signoff/pending holds as not met, each printed with its
figure and its pending record:

| row | worst figure (bench, corner) | limit | record |
|---|---|---|---|
| alt_period | 6.22 ps (oscmm, ss; 5.67-6.22 over the corners) | 4 ps | three attempts at tt (oscmm-04): tap buffers' input at 2x fins 4.91 ps, stage input pair at 2x 5.88 ps, a duty trim on I and Q bounded at 2.11 ps (not built) |
| alt_period_w2 | 6.40 ps (oscmm, ss, doubled wires) | 4 ps | as alt_period |
| jitter | 9.37 ps (model, tt; 9.00 at ss and ff) | 5 ps | analysis vco-09; attempts bias-11 (kept: 28-30 to 9.0-9.4 ps) and vco-10 (not verified); two attempts, not three |
| jitter_w2 | 9.83 ps (model, tt, doubled wires) | 5 ps | as jitter |

Every other row is met at every corner, among them the flow's: setup slack 0.023 ns, hold slack
0.024 ns, 0 router violations (flow-01). The stretch row jitter_stretch (4 ps) is printed as missed
and gates nothing.

signoff/pending also holds items with no colon, which signoff does not judge: the crossed corners
that fail in `make crossings` (crossings-01), the per-run CPU budgets (ci-time), the review cases
f10-v2i-noise, gear-kick and nbv-pre-offset, and the tap buffers' unequal loads (tapbuf-load). None
of the locked rows carries out_of_reach; only the limits' owner adds it.
