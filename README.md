# kilnpll

kilnpll is a 4.0-6.0 GHz integer-N core-clock PLL for a many-core accelerator, on ASAP7 (predictive
7 nm FinFET, BSIM-CMG models), 0.7 V +-5 %, -40..125 C, from a 250 MHz reference. The loop runs at
the fundamental: a four-stage pseudo-differential current-starved ring with a 5-bit capacitor bank
runs at f_vco = N x 250 MHz = 2.0-3.0 GHz (N = 8..12), a TSPC divider counts that fundamental, and
an XOR of the ring's quadrature phases doubles it to the output, 4.0-6.0 GHz. It is a pre-layout
design: the analog blocks are transistor schematics simulated in ngspice with ideal, corner-scaled
resistors and capacitors and estimated wire loads.

```
 REF 250 MHz                                                                CLKOUT 4-6 GHz
   |  +-----+ UP,UPB +-----+ OUT  +-----+ VCTRL +-----------------+ IP..QN +-----+   +--------+ 50 fF
   +->| pfd |------->| cp  |----->| lpf |------>| vco: 4 x stage  |------->| dbl |-->| outbuf |-> spine
   +->|(FE) | DN,DNB |     |<-NB  |     |<-VPRE | + v2i, 5-b bank |        +-----+   +--------+
   |  +-----+        +-----+      +-----+       +-----------------+
   |   EN ^  LOCKWIN  T[4:0],BOOST  PRE,GEAR        BAND[4:0] ^   | CK (fundamental, tap buffer)
   |  +----------------------------------------------------------+---------------------------+
   |  | logic (rtl/, kilnpll_ctrl): registers, sequencer, band search, gain trim, band table, lock |
   |  +---------------------------------------------------------------+------------------------+
   |     bias: Iref = V/R, NB/NBV mirrors, 8-tap VPRE divider (SEL[2:0]), buffered | P[2:0] RSTB GATE
   |                                                                            v       ^ C[9:0]
   +---------------------------------- DIV <-------------- div: TSPC 3 x (/2,/3), N = 8 + P; gcnt: gain counter
```

## Results

The figures at tt, each with the run that made it, are written here by `doc/datasheet.py` (`make`),
with the datasheet (`doc/datasheet.md`: every band, the lock transient with the model beside it, the
phase noise by source). The other corners run in `signoff run` (`make test`), whose report names each
row met or not; rows not met, and parts of the specification not built yet, are listed in
`signoff/pending`, which CI prints.

<!-- RESULTS_BEGIN: written by doc/datasheet.py -->
Each figure names its run; tt: tt models, 0.7 V, 25 C, kr = kc = 1, cw 0.15 fF, spine 50 fF. Rows held at
other temperatures or corners say where; rows not met stand in `signoff/pending` (doc/datasheet.md, section
3).

| row | figure | tt | limit | status | run |
|---|---|---|---|---|---|
| range_low | osc.fout_min_ghz | 2.051 GHz | <= 4 GHz | met | osc bench, transistors (ring, doubler, output buffer; divider and counter on their own), at 25 C; held at -40 and 125 C |
| range_high | osc.fout_max_ghz | 12.09 GHz | >= 6 GHz | met | osc bench, transistors (ring, doubler, output buffer; divider and counter on their own), at 25 C; held at -40 and 125 C |
| band_overlap | osc.overlap_min_pct | 798.4 % | >= 25 % | met | osc bench, transistors (ring, doubler, output buffer; divider and counter on their own), at 25 C; held at -40 and 125 C |
| divider_follows | osc.div_err | 0 | >= 0 and <= 0 | met | osc bench, transistors (ring, doubler, output buffer; divider and counter on their own), at 25 C; held at -40 and 125 C |
| range_low_w2 | osc.fout_min_ghz | 2.046 GHz | <= 4 GHz | met | osc bench, transistors (ring, doubler, output buffer; divider and counter on their own), wires and spine doubled, 25 C: the CI run on 67c738b (doc/margins.md) |
| range_high_w2 | osc.fout_max_ghz | 11.87 GHz | >= 6 GHz | met | osc bench, transistors (ring, doubler, output buffer; divider and counter on their own), wires and spine doubled, 25 C: the CI run on 67c738b (doc/margins.md) |
| band_overlap_w2 | osc.overlap_min_pct | 838.3 % | >= 25 % | met | osc bench, transistors (ring, doubler, output buffer; divider and counter on their own), wires and spine doubled, 25 C: the CI run on 67c738b (doc/margins.md) |
| alt_period | oscmm.alt_period_err_ps | 2.494 ps | <= 4 ps | met | oscmm bench, transistors (ring, tap buffers, doubler, output buffer; 20 seeds of offsets) |
| alt_period_w2 | oscmm.alt_period_err_ps | 2.764 ps | <= 4 ps | met | oscmm bench, transistors (ring, tap buffers, doubler, output buffer; 20 seeds of offsets), wires and spine doubled, 25 C: the CI run on 67c738b (doc/margins.md) |
| static_phase | pfdcp.static_phase_err_ps | 2.908 ps | <= 20 ps | met | pfdcp bench, transistors (pfd, cp, lpf, bias; ring runs for Kvco) |
| ref_spur | pfdcp.ref_spur_dbc | -69.62 dBc | <= -35 dBc | met | pfdcp bench, transistors (pfd, cp, lpf, bias; ring runs for Kvco) |
| static_phase_w2 | pfdcp.static_phase_err_ps | 2.907 ps | <= 20 ps | met | pfdcp bench, transistors (pfd, cp, lpf, bias; ring runs for Kvco), wires and spine doubled, 25 C: the CI run on 67c738b (doc/margins.md) |
| ref_spur_w2 | pfdcp.ref_spur_dbc | -68.41 dBc | <= -35 dBc | met | pfdcp bench, transistors (pfd, cp, lpf, bias; ring runs for Kvco), wires and spine doubled, 25 C: the CI run on 67c738b (doc/margins.md) |
| cold_lock | model.cold_lock_us | 2.292 us | <= 3 us | met | model, fed by the model bench's block runs on transistors |
| relock | model.relock_us | 0.68 us | <= 1 us | met | model, fed by the model bench's block runs on transistors |
| bw_low | model.bw_min_mhz | 9.734 MHz | >= 6 MHz | met | model, fed by the model bench's block runs on transistors, trimmed at the corner's temperature |
| bw_high | model.bw_max_mhz | 10.49 MHz | <= 14 MHz | met | model, fed by the model bench's block runs on transistors, trimmed at the corner's temperature |
| peaking | model.peaking_db | 1.005 dB | <= 1.5 dB | met | model, fed by the model bench's block runs on transistors, trimmed at the corner's temperature |
| jitter | model.jitter_ps | 2.188 ps | <= 5 ps | met | model, fed by the model bench's block runs on transistors |
| jitter_stretch (stretch) | model.jitter_ps | 2.188 ps | <= 4 ps | met | model, fed by the model bench's block runs on transistors |
| cold_lock_w2 | model.cold_lock_us | 2.336 us | <= 3 us | met | model, fed by the model bench's block runs on transistors, wires and spine doubled, 25 C: the CI run on 67c738b (doc/margins.md) |
| relock_w2 | model.relock_us | 0.724 us | <= 1 us | met | model, fed by the model bench's block runs on transistors, wires and spine doubled, 25 C: the CI run on 67c738b (doc/margins.md) |
| bw_low_w2 | model.bw_min_mhz | 9.613 MHz | >= 6 MHz | met | model, fed by the model bench's block runs on transistors, trimmed at the corner's temperature, wires and spine doubled, 25 C: the CI run on 67c738b (doc/margins.md) |
| bw_high_w2 | model.bw_max_mhz | 10.37 MHz | <= 14 MHz | met | model, fed by the model bench's block runs on transistors, trimmed at the corner's temperature, wires and spine doubled, 25 C: the CI run on 67c738b (doc/margins.md) |
| peaking_w2 | model.peaking_db | 1.015 dB | <= 1.5 dB | met | model, fed by the model bench's block runs on transistors, trimmed at the corner's temperature, wires and spine doubled, 25 C: the CI run on 67c738b (doc/margins.md) |
| jitter_w2 | model.jitter_ps | 2.17 ps | <= 5 ps | met | model, fed by the model bench's block runs on transistors, wires and spine doubled, 25 C: the CI run on 67c738b (doc/margins.md) |
| lock_typical | loop.lock_phase_ps | 1.307 ps | <= 30 ps | met | loop bench, settling run (pfd, cp, lpf, bias on transistors; ring and divider behavioural); held at tt only |
| lock_every_corner | loop.lock_phase_ps | 1.307 ps | <= 30 ps | met | loop bench, settling run (pfd, cp, lpf, bias on transistors; ring and divider behavioural) |
| lock_start | loop.start_phase_ps | 248.1 ps | >= 150 ps | met | loop bench, settling run (pfd, cp, lpf, bias on transistors; ring and divider behavioural) |
| lock_count | loop.count_err | 0 | >= 0 and <= 0 | met | loop bench, transistor run (whole loop on transistors, from lock with a phase step) |
| model_agreement | loop.model_err_pct | 1.032 % | <= 20 % | met | loop bench: the model against the transistor run's phase-step response |
| power | loop.power_mw | 3.06 mW | <= 12 mW | met | loop bench, transistor run (whole loop on transistors); held at tt only |
| logic_bench | logic.failures | 0 | >= 0 and <= 0 | met | logic bench (RTL in Icarus, closed around the model), no corners; held once |
| logic_unreachable | logic.cal_fail_cases | 2 | >= 1 | met | logic bench (RTL in Icarus, closed around the model), no corners; held once |
| logic_reset | reset.unknown_outputs | 0 | >= 0 and <= 0 | met | reset bench (RTL in Icarus), no corners; held once |
| slack_setup | flow.setup_slack_ns | 0.02319 ns | >= 0 ns | met | flow bench (the logic through OpenROAD on asap7, routed), no corners; held once (the flow times its own slow and fast corners) |
| slack_hold | flow.hold_slack_ns | 0.02443 ns | >= 0 ns | met | flow bench (the logic through OpenROAD on asap7, routed), no corners; held once (the flow times its own slow and fast corners) |
| route_violations | flow.route_violations | 0 | >= 0 and <= 0 | met | flow bench (the logic through OpenROAD on asap7, routed), no corners; held once (the flow times its own slow and fast corners) |
| search_margin (project) | osc.search_margin_pct | 40.3 % | >= 0 % | met | osc bench, transistors (ring, doubler, output buffer; divider and counter on their own), at 25 C; held at -40 and 125 C |
| gain_count (project) | osc.gain_count_err | 0 | >= 0 and <= 1 | met | osc bench, transistors (ring, doubler, output buffer; divider and counter on their own), at 25 C; held at -40 and 125 C |
| drift_margin (project) | osc.drift_margin_pct | not measured at 25 C | >= 0 % | - | osc bench, transistors (ring, doubler, output buffer; divider and counter on their own); ss, 0.665 V, 125 C: 11.12 %, ff, 0.735 V, -40 C: 9.273 %; held at -40 and 125 C |
<!-- RESULTS_END -->

How the figures are made:

- **osc** (transistors): ring, doubler and output buffer into the spine, every band at taps 0, 3
  and 7 in one run, VCTRL and NBV at the bias cell's operating point of each tap; the divider and
  the gain counter on their own from a tap buffer driven at the slowest and fastest ring frequency;
  the bands the search picks run again at the other end of -40..125 C with the supply 5 % up and
  down, VCTRL at the bias cell's operating point at that temperature and supply and NBV as it
  holds there in lock (PRE low, the filter's bypass open: its leakage and vco_v2i's gate current
  through the filter resistor counted; drift_margin_pct).
- **model** (the phase-domain model, `model/`): fed by the model bench's block runs at the same
  corner (ring bands and Kvco near 2.0 and 3.0 GHz, the ISF from charge kicks, device noise by .noise,
  the pump's current, mismatch and noise, preset settling, R and C from the netlist); cold start with
  band search, gain counts and trim, relock, bandwidth and peaking over N = 8..12 and crossed kr/kc,
  and jitter. Random jitter is an estimate from simulated sensitivities and device noise: ngspice's
  devices are silent in transient.
- **pfdcp** (transistors): static phase error from the zero-net-charge offset at taps 0..7, the
  reference spur from the locked ripple of VCTRL times the Kvco that the bench measures, and the idle
  pump's off-state leakage into the filter (pump_leak_na).
- **oscmm** (transistors): the ring, tap buffers, doubler and output buffer into the spine with a
  threshold offset (DELVTRAND, 15 mV/sqrt(nfin)) on every device, 20 seeds at 4 GHz out, each seed at
  the calibrated band and its own VCTRL for 2.0 GHz (the bias by its operating point, off the
  mismatch); the worst seed's alternate-period error at the spine, rising or falling edges
  (doc/notes/oscmm-01). `make -k -j2 oscmm-100` runs 100 seeds at 4, 5 and 6 GHz at tt.
- **logic** (RTL, cocotb on Icarus): `kilnpll_ctrl` (rtl/) closed around the phase-domain model
  (tb/plant.py: the band maps of recorded osc runs at the six corner points, the loop's values of the
  model bench's block runs, the discrete loop of model/ with BOOST and GEAR as the RTL drives them):
  50 cases (cold start at every ratio and map, relock up and down, CAL_ALL, targets above and below
  every band, stale entries, loss of lock, a ratio written mid-search, DIV jittered around REF's
  sampling edge, every register); every table entry checked against the model's calibration
  (doc/notes/logic-bench-01). **reset** (Icarus): 21 starts from random or unknown state, reset, every
  output checked for X and Z.
- **loop**: two runs at every corner. A settling run from the chip's presets (pfd, cp, lpf and bias
  on transistors; the ring and divider behavioural, fitted to the bench's own ring runs), run until
  its last 16 errors lie within 2 ps of each other and judged on them; then ten reference cycles of the whole loop on transistors, started in lock with a
  phase step, for the cycle count, the sign of each correction, the power (and by block, from a
  supply meter on each block) and the model's agreement.
  The whole loop on transistors from the presets (44 minutes at tt) is `make loop-full`.
- **flow** (the logic's one layout): `kilnpll_ctrl` from its RTL through the stock OpenROAD-flow-scripts
  asap7 platform to a routed, filled block (flow/README.md: settings and constraints), REF at 4 ns and
  DIV at 1.6 ns, timed on OpenRCX parasitics at the platform's slow and fast corners with a 5 % derate;
  setup and hold slack, the router's DRC violations, size, cells and power. The flow's `make lvs` fails
  as installed and is not used; its KLayout DRC and IR-drop analysis are not run.

![lock](doc/plots/lock_tt.png)

## Use

- `make` builds the leaf netlists from the schematics and runs the benches (osc at tt, ss and ff, the
  model bench at tt and ss, pfdcp, loop and oscmm at tt, the logic, reset and flow benches) into
  `doc/datasheet.md`, `doc/plots/` and the results above.
- `make test` is CI: it builds everything from source, runs pytest, then
  `signoff run signoff/kilnpll.toml`, whole (`.ci/run` installs what it uses and calls it).
- `make loop-full CORNER=tt` runs the whole loop on transistors from the presets at one corner.
- `make rtl-lint` reads the logic in Icarus, Verilator (`--lint-only -Wall`) and Yosys (read_slang,
  synth) and fails on any warning. `make -k -j2 oscmm-100` runs the mismatch bench with 100 seeds at
  4, 5 and 6 GHz at tt; `make crossings` runs each block's shortest bench at the crossed corners (ss
  -40 C and ff 125 C at 0.665 V, passives crossed); both are outside CI, their results in doc/notes/.
- `python3 -m model.loop --icp A --r OHM --c1 F --c2 F --kvco HZ_PER_V --n N --fref HZ` prints a
  loop's bw_mhz, peaking_db, phase_margin_deg and settle_ns (Kvco at the divider's input).

The project needs these tools on the machine: ngspice 45 with the ASAP7 BSIM-CMG OSDI model, xschem,
Icarus Verilog 13, Verilator, Yosys (with read_slang), OpenROAD with OpenROAD-flow-scripts' asap7
platform ($FLOW_HOME), KLayout's Python module ($PYTHON_EXE), Python 3 with numpy, scipy, control,
matplotlib, pytest and cocotb, and **signoff**, the sign-off command
that judges the benches' figures against the locked limits in `signoff/kilnpll.limits.toml`. The last
line of `signoff run` is its verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list, which is not a sign-off.

## Layout

| folder | what |
|---|---|
| `cells/` | the eleven leaf cells as xschem schematics, and the FinFET symbols (`doc/cells.md`: drawing rules and ports) |
| `spice/` | `vco.spice` and `kilnpll.spice`, hand-written above the leaves; `behavioural.spice`, the B-source views |
| `benches/` | `osc.py`, `oscmm.py`, `pfdcp.py`, `loop.py` (the loop bench, and with `model` the model bench, whose block runs are in `blocks.py`), and the measurement code they share (benches/README.md: each bench's runs and figures) |
| `model/` | the phase-domain model: linear loop, discrete-time loop, cold start and relock, phase noise and jitter |
| `signoff/` | `kilnpll.toml`, the locked limits' copy, and `pending` |
| `tests/` | pytest of the measurement code, the model and the netlists; `cases/`, `fixtures/`, `faults/` |
| `doc/` | datasheet, port note, review table (`design_review.rst`), CI time, design notes (`doc/notes/`), plots |
| `rtl/` | the calibration and control logic `kilnpll_ctrl`, SystemVerilog, one module a file (rtl/README.md: registers, sequence, crossings) |
| `tb/` | the logic bench (cocotb on Icarus around the model: `logic.py`, `logic_cases.py`, `plant.py`, `bandmaps.py`) and the reset bench (`reset.py`) |
| `flow/` | the logic's stock OpenROAD flow: `run.py` (bench `flow`), `config.mk`, the constraints `kilnpll_ctrl.sdc`, `report.tcl` |
