# Review table

The design review of the plan found fifteen faults (R1-R15). This table names, for each, the test or
run of this project that guards it and its status here: built (the guard exists and runs in CI) or
pending (with the reason; each pending guard is also a row of `signoff/pending`).

| id | fault found in the plan | guard in this project | status |
|---|---|---|---|
| R1 | The band search walked away from the target: a set bank bit added capacitance while the fail rule assumed a higher code is faster. | One direction everywhere: a set BAND bit removes its capacitor (`cells/vco_stage.sch`, `doc/cells.md`). `benches/osc.py` prints every band's frequencies at taps 0, 3, 4, 7 and exits non-zero unless they rise with BAND at every tap (`rising()`); `measure.band_overlap_pct` raises on bands that do not rise (tests/test_measure.py). | built (osc at every corner in CI); the logic bench's band map from the model: pending (no logic yet) |
| R2 | Ratio 12 at tt: a band from a search at the centre leaves ~28 % of targets past V_hi. | Search at tap 3 in `benches/ring.py` (as the logic will); osc's `search_margin_pct` (taps 3..7 of each band must reach the next band's tap-3 frequency plus 2.6 %), a row of the project's own configuration. The model's landing-error distribution: pending (no model yet). | built in osc; model part pending |
| R3 | Ratio 8, highest gain: trim law only partly cancels gain; dc of 4-9 counts; C2 = C1/20 peaks 1.6 dB. | 16+T = round(K*N/dc) (the bench's `trim_for` uses the measured Kvco for the same law; pytest of it in tests/test_ring_loop.py); C2 = C1/40 in `cells/lpf.sch`; gain counter on CK in div. Model rows bw/peaking: pending (no model yet). | partly built; model rows pending |
| R4 | PREB had no driver, so the preset gate's PMOS floated. | lpf makes PREB (and GEARB) inside; tests/test_netlist.py checks that every leaf input in `spice/kilnpll.spice` and `spice/vco.spice` is driven. | built |
| R5 | Relock assumed a table entry that nothing wrote. | Logic bench cases first visit, return visit, CAL_ALL. | pending (no logic yet) |
| R6 | ss at 125 C: the top band falls below 3.0 GHz; steps grow as f^2, top pairs gap. | Band plan sized at ss/ff with kc and doubled wires; osc rows range_low/high and band_overlap at -40 and 125 C and their _w2 rows. | built (osc); met or pending per corner as `signoff/pending` lists |
| R7 | Target above every band: the search ended on a rail the fail rule never tested. | Same fix as R1; logic_unreachable row and logic bench cases above and below every band. | pending (no logic yet) |
| R8 | Calibrated cold, die heats: VCTRL rails, relock from the same stale entry forever; ratio written mid-search. | N latched at calibration start; loss of lock invalidates the entry; logic bench cases. The ring's drift at fixed VCTRL was measured in a scratch run, up to 6.9 % (doc/notes/vco-01-measured.md); no bench holds it yet. | pending (no logic yet) |
| R9 | dc of 3-6 counts: one count is 17-30 % of the loop gain. | Gain counter on CK in div (10-bit TSPC); osc's `gain_count_err` reads it twice after RSTB pulses on transistors. | built (counter and its osc check); model resolution test pending |
| R10 | Locked at N = 8, DIV rising meets REF rising at the Gray counter's sampling edge. | Count DIV falling, sample on REF rising; flow constraints; logic bench with DIV jittered. | pending (no logic yet) |
| R11 | ss, trim perfect: third pole near crossover, 1.67 dB. | Icp 40 uA, R 8k, C1 40p, C2 1p in `cells/lpf.sch` and the pump's trim; peaking and bw rows of the model at every corner. | loop values built; model rows pending |
| R12 | Presets of 32 ns can't move 15 pF; settling 0.9-1.4 us at ss. | Buffered VPRE driving VCTRL and the R-C1 node through the lpf's PRE switches (`cells/bias.sch`, `cells/lpf.sch`); BOOST and GEAR wired. cold_lock and relock rows: pending (model). | blocks built; rows pending |
| R13 | ff, kc = 0.8: bottom band too fast, fout_min 4.45 GHz. | range_low rows at ff, -40 and 125 C (osc). | built (osc) |
| R14 | CI: ~3,300 BSIM-CMG runs, 2.3 h. | ms per time step measured and the CI plan kept in `doc/ci-time.md`. | table built; CI is over its 60-minute budget: pending (`ci-time`) |
| R15 | 2-fin tap inputs: worst alternate period ~6.6 ps. | Tap buffer input 16 fins (doc/notes/vco-06-tapbuf-mismatch.md), symmetric XOR; alt_period rows of the mismatch bench oscmm. | sizing built; oscmm bench pending |
