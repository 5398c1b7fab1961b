Design review table
===================

The project's one review table. It holds every finding of the reviews of kilnpll: the first plan
(R1-R15, read by three readers, each hunting one kind of failure), the second reading of the plan
(cases C1-C4), the review of the first cut on transistors (F1-F11), and the
findings of the model, the benches at the corners and the logic (M1-M7), of the logic's flow
(L1-L2), and the third review (G1-G6) with its second reading (H1-H4). For each: the failing case,
its severity, the fix, the test or run that guards it, and where it stands. Each figure names the
run or calculation that made it, in the row or in its section's opening sentence. A guard named here
is built and runs in CI unless the status says otherwise; every open item is also a row of
``signoff/pending``.

Severity: **high**, a row of the specification or the chip's function fails in the case;
**medium**, a margin or a mode fails that a user would meet; **low**, cost or process.

Plan review (R1-R15)
--------------------

Held on the first plan before any circuit ran: the figures in the failing cases are hand arithmetic
on the plan's numbers, the loop's rechecked by a small transfer-function and settling calculation.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 25 8

   * - id
     - failing case
     - severity
     - fix
     - guard
     - status
   * - R1
     - Cold start at any ratio: a set bank bit added capacitance (slower) while the fail rule assumed a higher code is faster; the search walked away from the target and ended on a rail (also R7).
     - high
     - One direction everywhere: a set BAND bit removes its capacitor, so frequency rises with BAND (cells/vco_stage.sch).
     - osc exits non-zero unless every tap's frequencies rise with BAND; measure.band_overlap_pct raises on bands that do not rise (tests/test_measure.py); the model's search uses the measured band map.
     - built: osc at every corner; the model's search reads the measured band map
   * - R2
     - Ratio 12 at tt: a binary search at the centre tap leaves about 28 % of targets past V_hi.
     - high
     - Search at tap 3 (below centre); bands span >= 2.5 of their own steps.
     - osc row search_margin (own row) at every corner; the model's cold start searches at tap 3 over N = 8..12 and the crossed passives (cold_lock).
     - built: search_margin, osc at every corner
   * - R3
     - Ratio 8, highest-gain band: the trim law only partly cancels the gain, dc of 4-9 counts, C2 = C1/20 peaks 1.6 dB (also R9, R11).
     - high
     - B+T = round(K*N/dc), dc from a gain counter on the fundamental (>= 30 counts); C2 = C1/40.
     - model rows bw_low, bw_high, peaking (every corner, N = 8..12, crossed kr/kc); pytest of the trim law with a known answer (tests/test_model*).
     - built: the law in model/corner.py with its test; bw and peaking rows of the model at every corner (signoff/pending lists any missed)
   * - R4
     - Every deck with lpf: PREB had no driver, so the preset gate's PMOS floated.
     - high
     - lpf makes PREB (and GEARB) inside.
     - tests/test_netlist.py: every leaf input in spice/kilnpll.spice and spice/vco.spice is driven.
     - built
   * - R5
     - Cold start at 12, then ratio 11: relock assumed a table entry that nothing wrote.
     - medium
     - Entries written at each calibration; a first visit calibrates in full; CAL_ALL fills all five.
     - logic bench cases first visit, return visit, CAL_ALL.
     - built: logic bench ``visits_tt_125``, ``cal_all_steps_*`` and ``cal_all_while_locked_tt_-40`` pass (doc/notes/logic-bench-01, commit ffc395e)
   * - R6
     - ss at 125 C: the top band falls below 3.0 GHz; steps grow as f^2 so the top pairs gap (also R13).
     - high
     - Band plan sized at ss and ff with kc and doubled wires.
     - osc rows range_low, range_high, band_overlap at -40 and 125 C and their _w2 rows.
     - built
   * - R7
     - Target above every band: the search ends on band 0 still slow, which the fail rule never tested; cal_fail never fires.
     - high
     - Same fix as R1; one cause bit each: BAND 31 still slow, BAND 0 still fast, zero count, dc <= 0.
     - row logic_unreachable; logic bench cases above and below every band.
     - built: logic_unreachable met (cal_fail_cases = 2: BAND31_SLOW and BAND0_FAST), ZERO_COUNT, DC_NONPOS, NO_LOCK and LOL_REPEAT cases pass (logic-bench-01)
   * - R8
     - Calibrated cold, the die heats: VCTRL rails, relock from the same stale entry for ever; a ratio written mid-search stores a band under the wrong N.
     - high
     - N latched at calibration start; loss of lock invalidates the entry and recalibrates; two failures set cal_fail. Drift rule of the band plan (F2, F6).
     - osc own row drift_margin; logic bench cases stale entry and ratio written mid-search.
     - built: osc drift_margin; logic bench ``stale_tt``, ``stale_ss``, ``stale_ff``, ``stale_beyond_drift_ss`` and ``ratio_mid_search_tt_125`` pass (logic-bench-01)
   * - R9
     - Any corner: dc of 3-6 counts, one count 17-30 % of the loop gain.
     - high
     - Gain counter on CK (the fundamental), 10-bit, gated by REF windows; now its own leaf gcnt.
     - osc own row gain_count (two gated counts on transistors after RSTB); the model counts integer dc in 128 ns windows.
     - built: gain_count, osc at every corner; the model counts integer dc
   * - R10
     - Locked at N = 8: DIV rising meets REF rising at the Gray counter's sampling edge; the flow timed the crossing as synchronous.
     - high
     - Count DIV falling, sample on REF rising; the two clocks kept apart, with a max delay of one DIV period on the Gray bits (L1: by max delays and hold false paths, not clock groups); LOCKWIN also needed for lock.
     - logic bench with DIV jittered around the sampling edge; flow rows slack_setup, slack_hold, route_violations (flow/run.py fails unless all ten Gray bits are timed against the max delay at both corners).
     - built: ``jitter_n8_tt_125`` passes (DIV on REF's rising edge +-50 ps, 16 windows; logic-bench-01, -03); the flow's rows met (Gray bits 1.437 ns inside their bound, setup 0.023 ns, hold 0.024 ns, 0 violations; flow-01)
   * - R11
     - ss, trim perfect: the third pole moves with 1/(kr kc) to 7.7 MHz against a 5.8 MHz crossover: 1.67 dB.
     - high
     - R 8k, C1 40p, C2 1p, target loop gain 5 mA*MHz/V (F1 re-sets the pump's code range to reach it); since M1, R 10k, C1 25p, C2 1p, 5.75 mA*MHz/V over taps 3..7 (third pole 16.6 MHz); since G2, R 2.5k, C1 75p, C2 1.25p with the pump at 4x, 23 mA*MHz/V (third pole 52 MHz).
     - model rows peaking, bw_low, bw_high at every corner with crossed passives.
     - built (model rows at every corner): peaking at most 1.015 dB, bw 9.60-11.10 MHz over tt, ss and ff, plain and doubled wires (model bench's measurements at K 157, model-05); 0.955 dB, 10.38-11.53 MHz at the ff 125 C crossing (model bench, crossings-03); the landed figures at every corner from the CI run on 67c738b (doc/margins.md)
   * - R12
     - Cold start or relock at ss from half a band off: settling 0.9-1.4 us; presets of 32 ns cannot move 15 pF; C1 left at V_hi.
     - high
     - Buffered VPRE drives VCTRL and the R-C1 node (20 cycles); lock tap interpolated from the gain counts; BOOST and GEAR (F8: held until LOCKWIN).
     - model rows cold_lock, relock (the model bench measures preset settling at each corner); model_agreement compares the same start.
     - built (model rows at every corner): relock 0.68 us at tt, at most 0.724 us (tt, doubled wires) over tt, ss and ff, 0.708 us at the ff 125 C crossing (model bench's measurements at K 157, model-05; crossings-03), inside the 1.0 us row and over the design's 0.7 us target (signoff/pending: relock-target); preset at most 53.6 ns from 0 V, 47.6 ns tap to tap (model bench, ss 125 C, lpf-01); cold lock at every corner from the CI run on 67c738b (doc/margins.md)
   * - R13
     - ff with kc = 0.8: the bank shrinks, bottom band about 2.2 GHz, fout_min 4.45 GHz.
     - high
     - Part of R6's band plan.
     - osc rows range_low at ff and range_low_w2.
     - built
   * - R14
     - CI: about 3,300 BSIM-CMG runs of >= 5,000 steps, 2.3 hours.
     - low
     - Measure ms a step; CPU budget per bench run; two-run loop; short windows.
     - doc/ci-time.md: CPU minutes of every bench run and the CI wall time.
     - sum met: 163.7 CPU minutes in the CI run on 6e9616e with the flow and its fault (33 bench runs and 8 fault reruns, 28.7 minutes on 8 cores; 127.1 on 9c7f644 before the 4x ring) (doc/ci-time.md); open: the per-run budgets of osc's plain runs and its doubled-wire ff run, model at ff with doubled wires and the flow (signoff/pending: ci-time)
   * - R15
     - 4 GHz output with 2-fin tap devices: worst alternate period of 32 about 6.6 ps.
     - high
     - Tap input nfin >= 8 (16 built), symmetric XOR; duty trim on I's tap if sizing misses.
     - rows alt_period, alt_period_w2 (bench oscmm).
     - met since G3 (the ring and tap buffers at 4x): 2.48-2.94 ps worst of 20 seeds at tt, ss and ff, plain and doubled wires (oscmm bench on d8cea97's cells, oscmm-05); before it, 5.6-6.4 ps (oscmm-02) and three attempts at tt (oscmm-04); the duty trim is not built

Second reading of the plan (C1-C4)
----------------------------------

Held on the plan by reading; its figures are the plan's own.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 25 8

   * - id
     - failing case
     - severity
     - fix
     - guard
     - status
   * - C1
     - A release that never locks has no exit: a stored band that no longer reaches the target after the die warmed; no cal_fail cause applies and loss of lock cannot arm before lock.
     - high
     - No lock within 200 reference cycles of release invalidates the entry and recalibrates; two such failures set cal_fail with their own cause (rtl/README.md).
     - logic bench case stale entry (must end in lock or cal_fail).
     - built: ``stale_*`` cases end in lock, ``no_lock_dead_pump`` in cal_fail NO_LOCK after two calibrations (logic-bench-01)
   * - C2
     - The plan's Kvco/f of 0.45 /V: a search that ends on the fastest band still slow at tap 3 leaves the target a full step above, out of reach of taps 3..7.
     - high
     - Kvco/f >= 0.8 /V over taps 3..7 at ss (F9); search margin measured.
     - osc own row search_margin at every corner (kvco_min_per_v printed).
     - built
   * - C3
     - Nothing cleared the gain counter: the second reading is the sum of both, and the trim clips.
     - high
     - RSTB low clears C[9:0]; the logic pulses RSTB before each GATE window.
     - osc own row gain_count (two readings after RSTB pulses, on transistors).
     - built
   * - C4
     - One percent of drift margin and no row for drift: a band chosen cold must hold its ratio hot with the supply 5 % off.
     - high
     - The drift rule of the band plan (F2, F6): flatten the ring's temperature coefficient, measure where it fails.
     - osc own row drift_margin at -40 and 125 C of every corner.
     - built: osc drift_margin at -40 and 125 C of every corner (signoff/pending lists any missed)

Review of the first cut (F1-F11)
--------------------------------

Held on the landed first loop: short runs of single blocks at single corners (bias, ring with the
bias cell, pump, divider, mismatch) and a transfer-function calculation of the loop on the measured
gains; each row names which.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 25 8

   * - id
     - failing case
     - severity
     - fix
     - guard
     - status
   * - F1
     - Every corner, N = 12: Kvco/N is 2-4x the plan, the pump sits at T = 0 and the bandwidth is 17 MHz at tt, 22 MHz at ff, over 14 MHz; the trim can only raise Icp; 1.9 dB peaking at ff with crossed passives (transfer-function calculation on the ring runs' Kvco and the pump run's Icp).
     - high
     - Re-set the pump's code range Icp = Iu*(B+T) so that the law reaches the target gain at every corner and crossed pair, two codes to spare each end, mid-code at tt.
     - model rows bw_low, bw_high, peaking (every corner, crossed kr/kc); the model's trim-law test.
     - built: cp-06's code range, and since G2 the pump at 4x (unit 3 uA at tt, B = 2; cp-07); T = 7 at tt, 13-14 at ss, 4 at ff -40 C (model bench's measurements at K 157, model-05): tt sits under mid-code since vco_v2i's rvt input raised Kvco about 40 % (a 1.5 uA unit with B = 4 would centre it; not made); bw 9.60-11.10 MHz, peaking at most 1.015 dB over tt, ss and ff, plain and doubled wires (model-05)
   * - F2
     - Calibrated at ss -40 C for 3.0 GHz and heated to 125 C: with the bias cell in the run the ring falls 7-14 % at fixed VCTRL and the target lands past tap 7 (ring runs with the bias cell, ss).
     - high
     - Flatten the ring's temperature coefficient (vco_v2i, bias), chiefly at the ends of the tuning range.
     - osc own row drift_margin.
     - built: osc drift_margin at -40 and 125 C of every corner (signoff/pending lists any missed)
   * - F3
     - ss -40 C, PRE at tap 0: the VPRE buffer's input pair is starved; VPRE leaves 0 V after 19 ns and settles with the filter after 67 ns (bias and lpf run, ss -40 C).
     - medium
     - A buffer input stage that works over taps 0..7 at every corner: any tap to any tap and from 0 V within 20 reference cycles.
     - the model bench measures preset settling at each corner, and cold_lock and relock use it.
     - built: bias-10 (complementary buffer), and for 76 pF x kc the output stage at 2.5x (bias-14) with lpf-01's PRE switches; preset at most 53.6 ns from 0 V and 47.6 ns tap to tap (ss 125 C, kc 1.2, the worst corner), 41.4 and 30.3 ns at the ss -40 C crossing (model bench, lpf-01), within 20 REF cycles (80 ns)
   * - F4
     - Loop bench: VCTRL preset by .ic to the exact lock voltage, so no run had a frequency error or used PRE, BOOST, GEAR or the trim law; the open-loop check printed an off-target ring without failing; ss still held 21 ps and falling.
     - high
     - Two-run loop at every corner: a settling run from the chip's presets with a frequency and a phase error, judged once settled; a transistor run started in lock with a phase step; the open-loop check fails beyond 1 %.
     - rows lock_every_corner, lock_start, lock_count, model_agreement (bench loop).
     - built: the two-run loop bench (loop-07); the rows at every corner in the sign-off
   * - F5
     - CI: osc and loop alone took 81-92 minutes on 8 cores (about 580 CPU minutes); a 2-core machine could never land.
     - high
     - The whole sign-off within 200 CPU minutes, with per-run budgets; the whole transistor loop a make target.
     - doc/ci-time.md: CPU minutes of every bench run, the sum, the wall time.
     - sum met: 163.7 CPU minutes in the CI run on 6e9616e with the flow and its fault (33 bench runs and 8 fault reruns, 28.7 minutes on 8 cores; 127.1 on 9c7f644 before the 4x ring) (doc/ci-time.md); open: the per-run budgets of osc's plain runs and its doubled-wire ff run, model at ff with doubled wires and the flow (signoff/pending: ci-time)
   * - F6
     - ss 0.665 V, top band, calibrated cold with the target a full step above tap 3, then hot: a drift check at the lock voltage passes while the hot band tops out 1.8 % below the target (ring runs at ss, 0.665 V, -40 and 125 C).
     - high
     - drift_margin_pct measures the chosen band at the other temperature end, supply 5 % up and down, at V_lo and V_hi, against the target, less one search count.
     - osc own row drift_margin.
     - built: osc drift_margin at -40 and 125 C of every corner (signoff/pending lists any missed)
   * - F7
     - Loop bench: the whole transistor loop costs 45 CPU seconds a reference cycle (its transistor run at tt); a 250-cycle settling run on transistors about 30 CPU minutes (estimated from the first cut's 7.2 s a cycle); budgets summed past 200.
     - low
     - Transistor run from .ic with RSTB at the first REF edge; the idle gain counter out of the loop deck (leaf gcnt, replaced by its clock load); the settling run with a phase-integrating ring and divider.
     - doc/ci-time.md.
     - sum met: 163.7 CPU minutes in the CI run on 6e9616e with the flow and its fault (33 bench runs and 8 fault reruns, 28.7 minutes on 8 cores; 127.1 on 9c7f644 before the 4x ring) (doc/ci-time.md); open: the per-run budgets of osc's plain runs and its doubled-wire ff run, model at ff with doubled wires and the flow (signoff/pending: ci-time)
   * - F8
     - Relock at ss with kr = kc = 1.2: the lock tap starts 2.3-2.5 % off, the trimmed gain is 1/1.2 of target, BOOST ends at cycle 128: lock at 0.87-1.05 us against the 1.0 us row (discrete-loop calculation on the ss measurements).
     - high
     - BOOST and GEAR held until LOCKWIN has held 8 cycles (at most 256).
     - model rows relock, relock_w2 (the model holds BOOST and GEAR so); the loop's settling run sequences them the same way.
     - built (model rows at every corner): relock at most 0.724 us over tt, ss and ff, plain and doubled wires, 0.708 us at the ff 125 C crossing (model bench's measurements at K 157, model-05; crossings-03)
   * - F9
     - vco_v2i built to Kvco/f >= 0.45 /V: taps 3..7 span 0.152 V at ss, 6.8 % above tap 3, less than the 7.2 % a target can land above it (osc bench at ss, and arithmetic on its tap voltages).
     - high
     - Kvco/f >= 0.8 /V over taps 3..7 at ss; drift flattened by the VCTRL current's temperature coefficient.
     - osc rows search_margin and drift_margin; kvco_min_per_v printed.
     - built: osc drift_margin at -40 and 125 C of every corner (signoff/pending lists any missed)
   * - F10
     - tt and ss, 6 GHz: the bias cell's NBV flicker noise, mirrored 16x into vco_v2i, gives -63 dBc/Hz at 1 MHz and 28-30 ps rms against the 5 ps row (.noise of the bias cell referred through the ring's measured gain, tt and ss).
     - high
     - Filter the ring's bias lines far below the loop bandwidth, larger bias devices, a lower mirror ratio; bias and vco_v2i >= 10 dB under the ring's own noise at 1 MHz.
     - model rows jitter, jitter_w2, jitter_stretch; noise by source in the model bench and the datasheet.
     - partly: the bias meets the 10 dB criterion (NBV filtered: -106 dBc/Hz at 1 MHz, model bench, bias-11); vco_v2i at 32x stays above the ring's own noise at 1 MHz (-86.3 against -95.1 dBc/Hz at tt, model bench on d8cea97's cells, vco-11; its level at 1 MHz on the final cells was not read out; signoff/pending: f10-v2i-noise), its share of the jitter 1.22-1.69 ps with the rvt input and the new filter (model-05); the jitter rows it was set for are met (G1)
   * - F11
     - tt, 4 GHz, 15 mV/sqrt(nfin) offsets: alternate-period error 0.5-2.6 ps over five seeds; the bias cell's own offsets move the ring 3.2-5.0 GHz (mismatch runs of the ring, doubler and output buffer, and of the bias, tt).
     - medium
     - Larger tap-buffer and ring input devices or the duty trim on I's tap if the worst of 20 passes 3 ps; each seed's band and VCTRL found as calibration would.
     - rows alt_period, alt_period_w2 (bench oscmm).
     - met since G3 (the ring and tap buffers at 4x): 2.48-2.94 ps worst of 20 seeds at tt, ss and ff, plain and doubled wires (oscmm bench on d8cea97's cells, oscmm-05); before it, 5.6-6.4 ps (oscmm-02) and three attempts at tt (oscmm-04); the duty trim is not built

Findings of the model, the benches at the corners and the logic (M1-M7)
-----------------------------------------------------------------------

Found by the model bench, the block benches at the sign-off's corners and the crossed ones
(`make crossings`), and the logic bench; each row names the run and its note.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 25 8

   * - id
     - failing case
     - severity
     - fix
     - guard
     - status
   * - M1
     - Relock at every corner, kr = kc = 1.2: the lock tap, interpolated in ln f between the counts at taps 0 and 7, lands a tap low on the converter's S-shaped tuning (start errors to -12.2 % at ff -40 C), and the filter's zero at 0.5 MHz leaves a slow tail (55-60 REF cycles): relock 1.21-1.43 us against 1.0 (model bench at every corner).
     - high
     - Gain counts at taps 3 and 7, where the search leaves the lock point; lock tap in ln f over taps 3..7; R 10k, C1 25p (zero at 0.64 MHz); target loop gain 5.75 mA*MHz/V (doc/notes/model-04).
     - model rows relock, relock_w2, cold_lock, peaking, bw_low, bw_high at every corner with crossed passives; the lock-tap and trim-law tests (tests/test_model_corner.py, tests/test_loop.py).
     - built: relock 0.68 us at tt, 0.724 with doubled wires on the 4x pump and G2's filter (model bench's measurements at K 157, model-05); 0.85 and 0.87 us on M1's filter (model bench)
   * - M2
     - Every corner, in lock: NBV settles 0.6-1.3 mV below its level during calibration (PRE high, filter bypassed), and the ring about 1.2 % slower at tt (bias operating points, bias-13; pfdcp at tt, pfdcp-04); the drift margin is measured with PRE high.
     - medium
     - NBV's bypass a transmission gate, nmos_lvt 5 and pmos_lvt 64 fins, whose halves' leakages cancel (doc/notes/bias-15); osc's drift run reads NBV at the bias's operating point with PRE low (osc-10). The same case as G5.
     - osc's drift run with NBV as in lock (row drift_margin).
     - built with G5 (its row below)
   * - M3
     - Every cold start with a gear kick (16 of the logic bench's first cases): LOCKWIN's 16 cycles counted from release declare lock just before BOOST and GEAR end; the gear kick then drops LOCKWIN for 8 cycles, loss of lock, recalibration, and the same again.
     - high
     - Lock counts LOCKWIN's 16 cycles from the end of BOOST and GEAR (rtl/kilnpll_seq.sv; doc/notes/rtl-03); the model counts the same (model.corner.lock_cycle).
     - logic bench cold starts at every ratio and map must lock; tests/test_model_corner.py (lock from the end of GEAR).
     - built: every cold start locks (logic-bench-01)
   * - M4
     - Every release: RSTB rose with the release's REF rising edge, so the divider's first fall came near REF's next rising edge, 1.85-1.89 ns after the PFD's REF fall, outside the model's start phases (+-1/2 ring period).
     - medium
     - RSTB rises from a flop on REF's falling edge half a cycle before the release (doc/notes/rtl-05); the flow must time that half-cycle path.
     - logic bench: every release's first phase error inside the model's start assumption (a copy without the fix fails it); tests/test_rtl.py checks that RSTB rises half a cycle before the release.
     - built in the logic and its bench; the flow times the half-cycle path into rel_early (captured at REF's fall, slack 1.587 ns at the slow corner; flow-01) and RSTB's early rise at the port (0.023 ns, the block's worst setup path)
   * - M5
     - Alternate period at 4 GHz out, every corner: the worst of 20 mismatch seeds is 5.65-6.40 ps against the 4 ps row; the ring stages' input pair and the tap buffers set it (oscmm bench at tt, ss, ff; oscmm-02).
     - high
     - A duty trim on I and Q (two comparators on RC-averaged I and Q, a 5-bit signed code on each of their tap buffers, the logic to set it) meets it in a scratch bound (2.11 ps at tt); sizing does not (oscmm-04). Not built.
     - rows alt_period, alt_period_w2 (oscmm at every corner).
     - built another way: the ring and tap buffers at 4x (G3 below); the duty trim is not built
   * - M6
     - Crossed corners (`make crossings`): at ss -40 C, 0.665 V, kr = kc = 0.8 the drift margin reads -4.14 % and pfdcp's static-phase decks find no operating point; at ff 125 C, 0.665 V, kr = kc = 1.2 static phase reads 22.05 ps (leakage against a 9.2 uA pump).
     - medium
     - pfdcp's decks start from a ramped start's .nodeset where their operating point fails (pfdcp-07); vco_v2i's rvt input for the drift (crossings-02); the 4x pump with rvt source switches (cp-07).
     - `make crossings` (outside CI).
     - met (`make crossings`' benches, runs build/crossings-* on 1a1240e's cells, crossings-03): at ss -40 C pfdcp 2.06 ps, -69.6 dBc, leakage -0.40 nA, osc drift margin +1.79 %, search margin 20.1 %; at ff 125 C pfdcp 10.23 ps (row 20), -62.6 dBc, +21.4 nA, drift margin 31.2 %, the model bench's rows met; the model bench at ss -40 C meets its rows (peaking 1.28 dB, bw 7.05-7.40 MHz, relock 0.668 us), its targets missed (crossing-targets)
   * - M7
     - The pfdcp bench stopped ("no bracket") when a slip moved the zero-charge offset far from its first points, so a planted pump fault crashed the bench instead of failing its row.
     - low
     - The bench follows a zero that lies past its first offsets until it finds it (doc/notes/pfdcp-06).
     - fault cp_up_switch_fins (static_phase fails at every corner); tests/test_pfdcp.py.
     - built

Findings of the logic's flow (L1-L2)
------------------------------------

Found in the flow bench's runs (doc/notes/flow-01, flow-02).

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 25 8

   * - id
     - failing case
     - severity
     - fix
     - guard
     - status
   * - L1
     - The flow's constraints as first written: with the two clocks in asynchronous clock groups and a max delay on the Gray bits, OpenSTA reported the Gray paths as unconstrained (clock groups outrank a max delay, as false paths do), so a Gray skew of any size would have passed.
     - high
     - No clock groups: a max delay of one DIV period (clock latency ignored) on the Gray bits and on the synchronised reset into the DIV counter, with hold false paths both ways (flow/kilnpll_ctrl.sdc; doc/notes/flow-01).
     - report.tcl counts the Gray endpoints timed against the max delay at each corner and flow/run.py fails unless all ten are (tests/test_flow.py: a report with the max delay dropped fails).
     - built
   * - L2
     - CI time: the stock flow costs 14-17.5 CPU minutes a run (16.6 in the CI run on 9c7f644), 11-12 of them the detailed router's first two passes (each reroutes every net, about 4.5 CPU minutes on this netlist, whatever is left after the first), against the plan's 12 for logic, reset and flow together; its fault's rerun, a whole flow again, took 14.7 more.
     - low
     - The flow's settings that cost without serving the figures taken out (pin access once, no timing- or routability-driven placement, no per-stage reports; flow-02); the layout fault is a slip that ends the router after its first pass (8.5-9.5 CPU minutes). Fewer cells in the logic would cut the router's passes; not tried.
     - doc/ci-time.md (CPU minutes of every run).
     - open (signoff/pending: ci-time)

Third review (G1-G6) and its second reading (H1-H4)
---------------------------------------------------

The third review was held on the landed model, pump, mismatch and logic benches (their netlists
read with the model bench's phase noise by source at ss, the lock transient at tt, the margin table,
the mismatch notes and the crossed-corner runs, the loop recomputed with `python3 -m model.loop`);
its second reading, by one reader with no part in the fixes, used the loop command line and
`model.corner.figures` on the landed tt measurements. Each row names the run behind its figures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 25 8

   * - id
     - failing case
     - severity
     - fix
     - guard
     - status
   * - G1
     - Every corner, 6 GHz: jitter 9.0-9.4 ps (model) against 5, of which vco_v2i gave 8.9: one diode pair at 1/9.8 of a stage's header current set VP and VN for all four stages, so its current noise reached the ring 16 dB above the headers' own, and correlated. The converter scaled 8x was never measured: the model bench's ISF deck, whose two rings shared VCTRL and NBV through 1 kohm, lost step (vco-10).
     - high
     - vco_v2i at 32x a first-cut converter, every device at its current density (diodes 416 fins, 3.25 of a first-cut header's current; the 4x ring mirrors them 1.23 times; RS 625 ohm x kr); the ISF deck drives each ring from its own VCTRL and NBV sources; the gates' current through NBV's filter resistor counted in osc's drift run; the ring benches' cold steps (doc/notes/vco-11).
     - rows jitter, jitter_w2 at every corner (model bench); tests/test_isf_deck.py (the deck's rings on their own sources, in step, and the ISF's known answer on stand-in cells); tests/test_ring_sizes.py; the datasheet's jitter-by-source table.
     - met: jitter 1.82-2.42 ps over tt, ss and ff, plain and doubled wires, on the 4x pump and the new filter (ring 0.46-0.71, vco_v2i 1.22-1.69, lpf R 0.78-1.11, pump 0.47-0.62 ps; model bench's measurements at K 157, model-05), 3.05 ps at the ff 125 C crossing (model bench, crossings-03); before them 2.46-3.11 ps, vco_v2i's share 1.46-1.88 (model bench on d8cea97's cells, vco-11); F10's 10 dB criterion at 1 MHz is still not met (signoff/pending: f10-v2i-noise)
   * - G2
     - Every corner: R 10 k, C1 25 p, C2 1 p with Icp about 10 uA. The zero at 0.64 MHz leaves a settling tail of tau = R C1 = 250 ns, and the settling run was judged at 19 ps while still on it (loop bench's settling run, tt; static phase 3 ps, pfdcp bench, tt; relock 0.85 of 1.0 us, model bench, tt); the third pole at 16.6 MHz sits 1.5x the bandwidth (transfer-function calculation on the netlist's filter); R's noise near the bandwidth equals the ring's own, -99 dBc/Hz (model bench's noise by source, ss); 42 nA of leakage against a 9.2 uA pump gives 22 ps of static phase at ff 125 C, 0.665 V, kr = kc = 1.2 (`make crossings`, pfdcp; crossings-01; row 20 ps) and 12 ps at ss (pfdcp, the CI run on 6e9616e).
     - high
     - Icp x4 (Iu x4), R / 4 (2.5 k), C1 x3 (75 p, after H1), C2 1.25 p: tail 188 ns, third pole 52 MHz, R's noise -6 dB, the leakage error / 4 with low-leakage pump switches (H2); by the loop command line (`python3 -m model.loop`), 10.3 MHz, 0.68 dB and 75 deg at tt, N = 12, and 9.5 MHz, 1.02 dB at N = 8 with the gain 0.83 of target and kr = kc = 0.8. The settling run is judged where the error has stopped moving: its last 16 cycles within 2 ps of each other.
     - model rows peaking, bw_low, bw_high, relock (every corner, N = 8..12, crossed kr/kc) and their _w2 rows; the loop bench's settling run judged once settled (lock_every_corner); pfdcp's static_phase at every corner and at the ff-hot crossing (`make crossings`, H2).
     - built (cp-07, lpf-01, loop-15): bw 9.60-11.10 MHz, peaking at most 1.015 dB, relock 0.68 us at tt and at most 0.724 us (tt, doubled wires) over tt, ss and ff (model bench's measurements at K 157, model-05); the settling run at tt stops 142 cycles after release with its last 16 errors within 1.96 ps, lock_phase 1.93 ps (loop bench, run integ-loop-tt, loop-15); static phase 10.23 ps at the ff 125 C crossing, was 22.05 (pfdcp, crossings-03); lpf R's share of the jitter 0.78-1.11 ps, 2.06-3.07 on the old filter with the same converter (model-05, crossings-02); lock_every_corner at ss and ff from the CI run on 67c738b (doc/margins.md). Open: relock_w2's 0.724 us against the design's 0.7 us target (row 1.0 us met; three attempts, K 150, 157, 164: model-05; signoff/pending: relock-target); the gear kick, its cause found (the pump's DN gate slews about 40 ns after BOOST falls, so the settling run's error grows 76 ps where the model's grows 24, tt: loop-16) and not mended (signoff/pending: gear-kick)
   * - G3
     - tt, ss, ff, 4 GHz: alternate period 5.7-6.4 ps worst of 20 seeds against 4; per-edge sigma 0.70-0.95 ps against 0.35, from the stages' input pairs (50-63 %) and the tap buffers (33-41 %); the input pair doubled alone left 5.88 ps (oscmm bench at tt, ss and ff, oscmm-02; the attempts at tt, oscmm-04).
     - high
     - Every device of vco_stage (bank switches and capacitors included) and of tapbuf at 4x its fins and current, at the same current densities, so bands and Kvco/f stay; the three dummy tap buffers loaded as the used ones (doc/notes/oscmm-05; the duty trim, oscmm-04's bound, is not needed).
     - rows alt_period, alt_period_w2 (oscmm at every corner); tests/test_ring_sizes.py (every device at 4x the first cut); `make -k -j2 oscmm-100` (outside CI).
     - met: 2.48-2.94 ps worst of 20 seeds at tt, ss and ff, plain and doubled wires (oscmm runs on d8cea97's cells, oscmm-05), the doubler and output buffer now 23-40 % of the variance, not the 4-8 % the review assumed; `make -k -j2 oscmm-100` at tt: 2.65, 2.11 and 1.90 ps worst of 100 at 4, 5 and 6 GHz (doc/notes/oscmm-08)
   * - G4
     - ss -40 C, 0.665 V, kr = kc = 0.8 (`make crossings`, crossings-01, on the first cut's ring): pfdcp gives no figure, since its static decks' operating points fail, a check that cannot run; the drift rule fails by 4.1 % (osc's drift run: bands picked at -40 C do not reach their targets at 125 C with the supply at 0.632 V). The same case as M6.
     - medium
     - pfdcp's decks start from the ring runs' operating point at every crossing; the drift case met by the converter's temperature coefficient, or kept as a listed crossing with its figure.
     - `make crossings` (outside CI), its figures recorded in doc/notes/.
     - met (`make crossings`' benches on 1a1240e's cells, crossings-03): pfdcp at ss -40 C, 0.665 V, kr = kc = 0.8 gives its figures from a ramped start's .nodeset (pfdcp-07): static phase 2.06 ps, -69.6 dBc, leakage -0.40 nA; the drift case met by vco_v2i's rvt input (crossings-02): drift margin +1.79 %, search margin 20.1 %, div_err 0, gain_count_err 0; the model bench at that crossing meets its rows after two operating-point fallbacks (crossings-03)
   * - G5
     - Every corner, after calibration: NBV falls 0.6-1.3 mV when PRE falls, since the off bypass switch leaks 9-21 pA through the 80 Mohm filter resistor (the bias's operating points, bias-13), 1.2 % of the ring's frequency at tt (pfdcp at tt, pfdcp-04) that the drift margin does not count. The same case as M2.
     - medium
     - A bypass switch whose NBV side sees no gate swing, or a narrower one; the drift run reads NBV after PRE falls.
     - the bias's NBV step when PRE falls, printed at each corner; osc's drift run with NBV read after PRE falls (row drift_margin).
     - met: NBV's bypass a transmission gate (nmos_lvt 5, pmos_lvt 64 fins): its part of NBV's step when PRE falls is under 0.08 mV at seven corners and temperatures, was 0.94-1.76 mV (bias operating points, bias-15); the rest, -0.96 to +4.35 mV from vco_v2i's gate current through RF, is counted by osc's drift run, which reads NBV with PRE low: drift_margin 5.66 % at tt -40 C, 19.6 % at tt 125 C, 11.1 % at ss 125 C, 9.27 % at ff -40 C (osc bench on cf4198f's cells, osc-10), +1.79 % at the ss -40 C crossing (crossings-03); ss -40 C, ff 125 C and the doubled-wire points from the CI run on 67c738b (doc/margins.md)
   * - G6
     - The datasheet's lock, model and pump sections read as bench logs (printed figure lines, a case column of printed dicts), and source files opened with summaries of their runs that cited the plan and review ids by file name.
     - low
     - Sections 5 Lock, 6 Model and 7 Pump and PFD of doc/datasheet.py as tables, each introduced by one sentence, the logs left in the run folders; every source file under rtl/, model/, benches/ and tb/ opens with one ruled banner (its path and what it is), the runs' descriptions moved to the folders' README.md, comments that cited the plan or a review id made bare labels or hazard notes.
     - by reading (style is read at review); tests/test_datasheet.py renders sections 5-7 from the case logs (tables, one sentence each, no figure line of a log).
     - built in doc/datasheet.py and the sources; doc/datasheet.md rewritten from its runs in this landing
   * - H1
     - N = 8, kr = kc = 0.8: the search's band locks just above tap 3, where Kvco is 4.22 GHz/V against the law's chord of 4.97, so the trimmed gain is 0.83 of target; with G2's first filter (C1 x2) the loop peaks 1.43 dB at the sign-off's corners (0.07 dB inside the 1.5 dB row) and 1.60 dB at the ss-cold crossing, over it (the second reading: `model.corner.figures` on the landed tt measurements, and the loop command line).
     - high
     - C1 x3 (75 p) with C2 1.25 p: 1.02 dB in that case, 1.15 dB at the crossing; tail 188 ns; relock 0.66 us and cold lock 2.27 us (model on the landed tt measurements with the new filter).
     - model rows peaking, peaking_w2, bw_low, bw_high (every corner, crossed kr/kc); `make crossings` (the model bench at the ss-cold crossing).
     - met at the sign-off's corners, over its target at the ss-cold crossing: peaking at most 1.015 dB over tt, ss and ff, plain and doubled wires (model bench's measurements at K 157, model-05), 0.955 dB at the ff 125 C crossing (model bench, crossings-03); at the ss -40 C crossing 1.28 dB and 7.05-7.40 MHz, inside the rows and over the design's 1.2 dB and 8 MHz targets (model bench, crossings-03; signoff/pending: crossing-targets); relock 0.68 us at tt, 0.724 with doubled wires (model-05; over the 0.7 us target, signoff/pending: relock-target); cold lock 2.21-2.28 us before vco_v2i's rvt input (model bench, model-05), 2.32 us at the ff 125 C crossing (crossings-03), at every corner from the CI run on 67c738b (doc/margins.md)
   * - H2
     - ff 125 C, 0.665 V, kr = kc = 1.2: the leakage is in cp's off source switches (lvt, 16 fins); scaled 4x with the current they leak 4x, so 168 nA against 36.8 uA gives 18.3 + 3.7 = 22 ps, still over the 20 ps row; kept at 16 fins, UP and DN part by 5.7 % at ss and BOOST runs them at 16x their density (the second reading's scaling of the crossing's pfdcp run, crossings-01).
     - high
     - Low-leakage (rvt) source switches sized for the 4x current, with matched always-on devices; off-state leakage into OUT at most 0.1 % of Icp (about 37 nA) at ff 125 C, 0.665 V.
     - pfdcp's printed off-state leakage and static_phase at the ff-hot crossing (`make crossings`); rows static_phase, static_phase_w2 at every corner.
     - met: rvt source switches at one fin per 8 mirror fins on the 4x pump (cp-07); off-state leakage into OUT +21.4 nA at ff 125 C, 0.665 V, kr = kc = 1.2, against 0.1 % of Icp (about 37 nA), static phase 10.23 ps there (row 20 ps; 22.05 before), -0.40 nA and 2.06 ps at the ss -40 C crossing (pfdcp, crossings-03). Open: the design's static-phase target of 5 ps, 6.9 ps at ss (pfdcp, the CI run on 67c738b) and 10.2 ps at the ff 125 C crossing, set by the charge that the off source nodes store and pass to OUT, not by the leakage; three attempts (rvt at 1:4, 1:8, 1:8 with slvt mirrors: cp-07; signoff/pending: static-phase-target)
   * - H3
     - ss 125 C, tap 0 to tap 7: the landed preset took 71.2 ns on 41 pF, VPRE there at 20.7 ns and then C1 through the 48-fin PRE switch (the model bench's preset run, ss); on G2's larger C1 it takes about 84-89 ns (scaled from that run), over 20 REF cycles, and the model, which reads the measured preset, charges 22-23 cycles while the logic releases after a fixed 20.
     - high
     - The VPRE buffer's output and the PRE switch sized for 76 pF x kc (91 pF at kc = 1.2) within 20 REF cycles, or one preset count measured and shared by the model and the logic.
     - the model bench's preset run at every corner against the logic's 20-cycle preset; rows cold_lock, relock; the logic bench.
     - met: the VPRE buffer's output stage at 2.5x (bias-14) and the PRE switch into C1 rvt 192 / lvt 160 fins (lpf-01): preset 53.6 ns from 0 V and 47.6 ns tap to tap at ss 125 C, kc 1.2 (the worst of the sign-off's corners), 41.4 ns at the ss -40 C crossing and 32.5 ns at the ff 125 C one, against 80 ns (model bench, lpf-01); the model's preset count is the logic's fixed 20 cycles and a slower measured preset fails the model bench (model-05); the open switches leak at most +5.1 nA into the filter at ff 125 C, 0.665 V, about 0.5 ps (lpf-01)
   * - H4
     - The duty-trim route for the alternate period keeps the ring at the first cut's current, and G1's ratio of 0.8 of a stage's header current then gives the converter 7.84x its current and 3.2 ps of jitter against its 2 ps share (the second reading's scaling of the model bench's jitter by source at tt).
     - medium
     - The converter sized in absolute terms: its diodes at 2.0 or more of a first-cut stage's header current (3.25 built, with G1).
     - tests/test_ring_sizes.py (diodes at least twice a first-cut header's fins at the same length, mirror at most 2); rows jitter, jitter_w2.
     - met, with G1 (rows jitter, jitter_w2 above)

Since G2, H1, H2 and H3 were built, the statuses of R11, R12, F1, F3, F8, F10, G1, M1, M6 and G4
carry the figures of the 4x pump and the filter of R 2.5k, C1 75p, C2 1.25p where a note holds them;
a figure of the CI run on 67c738b is in doc/margins.md.
