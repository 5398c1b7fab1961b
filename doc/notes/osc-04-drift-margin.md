# osc: drift_margin_pct, the drift rule on transistors

Run: `drift` of `benches/osc.py` (signoff sim, schematic). For N = 8..12, the band that the search
picks from this run's `bands_tap3` (the fastest band whose tap-3 ring frequency is not above
N x 250 MHz), run at the other end of -40..125 C with the bias cell in the deck, the supply 5 % up and
then, after a re-settle, 5 % down (the VPRE taps follow the supply), at taps 0 and 7. Margin =
100 x min(ln f(V_hi)/f_t, ln f_t/f(V_lo)) less one search count (1.56 %); row drift_margin >= 0.

The other temperature is set in the deck by `.temp` after the corner's header, which sets its own
with `.temp`: the later line wins (`.options temp=` after it does not: a scratch op run at -40 C kept
-40 C). The bench checks ngspice's "Doing analysis at TEMP" line, and the frequencies moved (tt
125 C run: band 22 at tap 7 reads 2.917 GHz in `bands_tap7` at 125 C and 3.176 / 3.561 GHz in
`drift` at -40 C with the supply 5 % down / up). The re-settle after the supply step is checked by measuring the first point after
the step again at the end of the run: 2.5105 / 2.5104 GHz (tt 125 C), 2.0794 / 2.0795 (tt -40 C),
2.3867 / 2.3867 (ss 125 C), 2.3141 / 2.3129 (ss 125 C, doubled wires). The tt run with doubled
wires, at 25 C, has no other end: it prints a comment and no figure.

| run | picked at | run at | least margin, at | drift_margin_pct | row |
|---|---|---|---|---|---|
| tt | 125 C | -40 C | N = 12, supply +5 %: V_lo 2.643 GHz, ln(3.0/2.643) = 12.67 % | +11.10 | met |
| tt | -40 C | 125 C | N = 12, supply -5 %: V_hi 3.008 GHz, ln(3.008/3.0) = 0.26 % | -1.31 | missed |
| ss | 125 C | -40 C | N = 10, supply +5 %: V_lo 2.380 GHz, ln(2.5/2.380) = 4.92 % | +3.35 | met |
| ss, doubled wires | 125 C | -40 C | N = 11, supply +5 % | +3.61 | met |
| ff | -40 C | 125 C | N = 11, supply -5 %: V_hi 2.870 GHz, ln(2.870/2.75) = 4.27 % | +2.70 | met |

At ff, -40 C, band 0 already runs at 2.047 GHz at tap 3, above N = 8's 2.000 GHz: the search ends on
band 0 still fast, which the logic's calibration counts as a failure (architecture, Logic), though
band 0 reaches 2.0 GHz between taps 0 (1.61 GHz) and 3. The drift figure takes band 0 as the search
leaves it.

Case: at tt, a band picked cold and run hot with the supply 5 % low tops out at the target. Band 24
(picked for N = 12 at -40 C, tap 3 at 2.867 GHz, so the target is 4.6 % above tap 3) runs at tap 7
at 3.678 GHz at -40 C and 3.168 GHz at 125 C (tt runs, nominal supply: -14 %; tap 3 -7 %, tap 0 -3
%), and at 3.008 GHz at 125 C with the supply 5 % down. Cause: the ring's temperature coefficient at
fixed VCTRL, chiefly at the top of the tuning range, and the supply's 5 % on top of it. Fix: flatten
the ring's frequency over temperature at V_hi in vco_v2i and bias (the architecture's drift rule,
item 1); the bench is the check.
