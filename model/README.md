# model

The phase-domain model of kilnpll (discrete-time lock and relock, linear transfer functions for
bandwidth, peaking and noise shaping, ISF-based phase noise) is not built yet; its rows (cold_lock,
relock, bw_low, bw_high, peaking, jitter and their _w2 rows, model_agreement) stand in
`signoff/pending`.
