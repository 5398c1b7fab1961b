# benches

The benches that `signoff` runs (signoff/kilnpll.toml) and the measurement code they share. Each
builds its decks from `$SIGNOFF_HEADER` (models, temperature, corner parameters) and
`$SIGNOFF_NETLIST` (the leaf cells), runs them in `$SIGNOFF_DIR`, prints `name = number` lines and
comment lines that name the run behind each figure, ends with `cpu_min` (its own and its children's
CPU), and exits non-zero when a run aborts, a ring stops or a measure finds nothing.

| file | what |
|---|---|
| `osc.py` | bench `osc`: the oscillator-doubler, the divider and gain counter, the bands' drift |
| `oscmm.py` | bench `oscmm`: the alternate-period error under threshold mismatch |
| `pfdcp.py` | bench `pfdcp`: static phase error and reference spur |
| `loop.py` | bench `loop` (two runs), and with the argument `model` the model bench |
| `blocks.py` | the model bench's block runs, filling the `measured` dict that model/corner.py reads |
| `settle.py` | the loop bench's settling run |
| `ring.py` | the ring as it runs in the product, at a list of (band, tap) points |
| `kvco.py` | the ring's tuning near 2.0 and 3.0 GHz for the model bench |
| `isf.py` | the ring's ISF from charge kicks, and its nodes' phase noise |
| `additive.py` | additive noise of the output path (tap buffers, doubler, output buffer) |
| `noise.py` | device noise by `.noise` at operating points |
| `pumpmeas.py` | the pump bench's measurements: charge a cycle, its zero, ripple, spur |
| `measure.py` | crossings, periods, phase error, cycle counts, power, bands |
| `ngrun.py`, `spicerun.py` | building, running and checking ngspice decks |
| `lpfread.py` | R, C1 and C2 read from the lpf netlist |
| `noise_plot.py` | a plot of the ring's phase noise by source from a model-bench run |

Every function of `measure.py` and `pumpmeas.py` takes plain arrays (seconds, amperes, volts) and
raises `MeasureError` when its input does not hold what it needs: a missing edge is never a zero.
`spicerun.run_analysis` checks an operating-point or `.noise` log for the fatal lines that
`ngrun.run` checks in a transient's, then for every value or file the deck must leave.

## osc

The ring, doubler and output buffer into the spine on transistors, the divider and its gain
counter, and the drift of the bands the search picks, at signoff's corner.

- `bands`: every band at taps 0, 3 and 7 in one run (one start-up; 3 ps steps, 2.5 ps below 0 C; a
  run that stalls is repeated at the finer step), then band 0 at tap 0 again, which must agree with
  its first reading. The ring's frequency from CK, the output's at the spine, two output edges a
  ring cycle. Each window holds two periods of the slowest ring its band and tap reach at any corner
  (doc/notes/osc-06). The bias cell sits in the run by its operating point at the corner and
  temperature (`ring.bias_taps`: VPRE at each tap with PRE high, as in calibration, and NBV), from
  bench sources onto C2's 1 pF and NBV's filter capacitor; its 64 devices cost 40 % of a time step
  and its filtered NBV start 24-50 ns (doc/notes/osc-07). Its dynamics are judged in the loop
  bench's transistor run and in pfdcp.
- `div_slow`, `div_fast`: the divider alone, CK from a tap buffer driven like a ring node through
  1 kohm, at the slowest (band 0, tap 0) and fastest (band 31, tap 7) ring frequency of `bands`,
  N = 8..12 each, the idle gain counter replaced by its clock input's load.
- `gcnt_fast`: the gain counter on the same tap buffer at the fastest frequency, read after two short
  gated windows, each after an RSTB pulse.
- `drift`: for N = 8..12, the band the search picks at this temperature, run at the other end of
  -40..125 C with the supply 5 % up, then down, at taps 0 and 7; only at -40 and 125 C. The bias by
  its operating point at that temperature and supply, VCTRL and NBV stepping with the supply, NBV as
  it holds in lock (PRE low, the filter's bypass open: its off leakage and vco_v2i's gate current
  through the filter resistor counted; doc/notes/osc-09, bias-15).

With the wires doubled (the _w2 points) only `bands` runs. Prints fout_min_ghz, fout_max_ghz,
overlap_min_pct (a band's step: the step of its tap-3 frequency), div_err (ratios dividing wrongly,
of 10), kvco_min_per_v (least Kvco/f, taps 0 and 7 over the centre tap's frequency),
search_margin_pct (how far tap 7 reaches past the next band's tap 3, less 2.6 % for one count in 64
and drift), gain_count_err, drift_margin_pct, each band's output frequencies and cpu_min. Fails when
VCTRL is not at its tap, the first band point moved during its run, or frequencies do not rise with
BAND.

## oscmm

The ring (four vco_stage, vco_v2i, eight tap buffers), the doubler and the output buffer into the
spine on transistors, no divider (CK drives `ring.DIV_CK_LOAD`). Every device of those cells gets a
threshold offset DELVTRAND from N(0, 15 mV / sqrt(nfin)) (ASAP7 has no mismatch models), SEEDS fixed
seeds of numpy's default_rng, one renamed copy of a cell an instance. The bias cell is held by its
operating point and left off the mismatch: its own offsets move the ring by up to 20 %, which
calibration takes out.

Calibration as the chip leaves it: the band the search picks for 2.0 GHz (4 GHz out), and the VCTRL
that puts the nominal ring there (`kvco.run`'s tune run). A seed's converter offsets move its ring
by up to 13 %, so each seed starts at its own VCTRL, where its converter and starve devices give the
nominal ring's sum of 1/I (one DC sweep of every seed's converter); a seed still more than
FREQ_TOLERANCE off runs again along the nominal tuning curve, up to CORRECTIONS times, else the
bench fails.

The figure, at the spine: like-edge periods over CYCLES ring cycles, numbered from the first like
edge after IP rises; a seed's error is the larger of |mean(even) - mean(odd)| over rising and over
falling edges (doc/notes/dbl-01). Prints alt_period_err_ps (worst seed), alt_period_mean_ps,
alt_period_sigma_ps, samples and cpu_min. `make oscmm-100` runs it with OSCMM_SEEDS=100 and
OSCMM_TARGETS=2.0e9,2.5e9,3.0e9 outside the sign-off, its results in doc/notes/.

## pfdcp

The PFD and pump into the loop filter with the ring's gain. Prints static_phase_err_ps (worst |REF/DIV
offset at zero net charge a cycle| over taps 0..7) and ref_spur_dbc (largest of 250 MHz and its
harmonics at the 6 GHz output, N = 12) and pump_leak_na (the idle pump's net current into OUT, UP
and DN off at the law's code and BOOST low, where its magnitude is largest over taps 0..7 and the lock
voltage; positive into OUT). Runs, at most two ngspice at once:

1. ring: the band the search picks for 3.0 GHz, then that band at tap 3 and VCTRL 30 and 60 mV
   above (60-120 mV in a second run if needed): the lock voltage and Kvco there.
2. pump `.op`: UP and DN at codes 0 and 31 at the lock voltage (Icp = Iu (B + T) measured); T from
   the law at this corner; the idle pump's current at that code, at each tap and the lock voltage
   (pump_leak_na), predicts the zero.
3. static phase: one transient a tap from its own operating point, four taps a deck, two decks at
   once; REF through 200 ohm, DIV from a copy of the divider's output stage; one cycle at each of
   two offsets 15.8 ps apart about the predicted zero, further offsets while the zero lies outside
   (doc/notes/pfdcp-06); the zero interpolated between the offsets that bracket it. Where a deck
   finds no operating point with the supply up (ss, -40 C, 0.665 V), each of its transients runs
   alone from the `.nodeset` of a ramped start; where that fails too, the bench fails (pfdcp-07).
4. spur: preset at the lock voltage, DIV at the interpolated zero, three cycles; VCTRL's amplitude
   A_h at h x 250 MHz over the last two, spur_h = 20 log10(Kvco_out A_h / (2 h f_ref)) with
   Kvco_out twice the ring's.

VCTRL is preset by the bench: during the operating point and the first 0.1 ns PRE is high and VPRE
is driven through 1 kohm at the wanted voltage (the bias's buffer is off, its PRE low as in lock);
then PRE falls and C1 + C2 hold VCTRL, the preset switches' leakage in the run.

## model (`loop.py model`, block runs in `blocks.py`)

The blocks on transistors at signoff's corner fill the `measured` dict (measured.json in the run
folder), and the model (model/corner.py) gives its figures. Runs, each figure's comment naming its run:

| run | what |
|---|---|
| `bias_op` | bias and vco_v2i operating points at every tap (NBV, NB, VPRE) |
| `search` | the ring at the search tap in SEARCH_BANDS (skipped at a point of `kvco.RECORDED`) |
| `tune` | the picked bands for 2.0 and 3.0 GHz and one band each side, taps 0..7 |
| `isf` | two rings at the 3.0 GHz band and lock voltage, 24 charge kicks |
| `additive` | the output path twice from ring-like sources, kicks on one |
| `noise_ring` | one stage at 16 bias points of the isf run's cycle (`.noise`) |
| `noise_fm` | bias and vco_v2i noise referred to VCTRL (`.noise`) |
| `pump_op` | bias and cp: current a code, UP/DN over taps 0..7, BOOST |
| `pfd_pulse` | the PFD loaded by the pump, REF and DIV falling together: the reset pulse |
| `noise_cp` | pump output noise with UP and DN on, and off (`.noise`) |
| `preset` | bias and lpf, three copies: VPRE brings VCTRL and C1 from 0 V after EN to taps 0, 7 and 4, and tap to tap (0 to 7, 7 to 0, 4 to 0, 0 to 3: the largest swings, and the mid taps, where the lpf's PRE switch into C1 is weakest) |

R, C1 and C2 come from the lpf netlist (`lpfread.py`).

**Tuning (`kvco.py`).** The ring, doubler and output buffer, CK loaded like the divider's input;
VCTRL and NBV at the bias's operating point (with the bias in the transient the runs stalled at its
EN net at 4 ps, doc/notes/model-bench-01). The search run fits 1/f = a + b band + c band^2 at tap 3
to find the band the chip's search picks; the tune run visits the picked bands and one each side at
taps 7..0, each point held SETTLE after a band change (TAP_SETTLE after a tap change) and measured
over MEASURE_PERIODS periods; a point's frequency is the mean period of all eight ring nodes, and its
VCTRL must hold still near its tap.

**ISF (`isf.py`).** Two identical rings in one deck, each on VCTRL and NBV sources of its own,
sharing only the supply and band bits (shared through 1 kohm, the kicked ring's converter pulled the
other: doc/notes/vco-10, vco-11); ring A's R1P takes Gaussian kicks of +-KICK_Q, KICK_SPACING cycles
apart, at phases stepping through the cycle. A kick's phase step is the mean lead of A over B read
2.0-2.45 cycles after it less the mean over the half cycle before; g(x) = Gamma(x)/q_max = d(phi)/dq
at phase x. The eight nodes have the same ISF shifted in time, so they give eight times R1P's share.
With S(x, f) the node's short-circuit noise current at phase x (A^2/Hz, one-sided) and f0 the ring's
frequency (Hajimiri and Lee):

    white:   S_phi = mean_x(g^2 S(x, f0)) / (2 pi f)^2
    flicker: S_phi = [mean_x(g sqrt(S(x, f)))^2 - mean_x(g sqrt(S(x, f0)))^2] / (2 pi f)^2

S_phi one-sided = 2 L(f).

**Output path (`additive.py`).** Two identical output paths (four tap buffers, dbl, outbuf into the
spine) from the same sources standing for R1P, R1N, R3P, R3N (the ring's period and edge slope from
the ISF run, through 200 ohm). Path A's nodes take kicks of +-KICK_Q, two a ring cycle, at POINTS
offsets; no kick falls in another's half cycle. A kick moves the output crossings of the next half
cycle by dt_E: h2_n(d) = sum_E (dt_E/q)^2, hr_n(d) = sum over rising E of dt_E/q. One cell a node,
held at path B's voltages, gives S_n(d, f) by `.noise`; with E_n the output edges a cycle that node
n's noise is shared among:

    white, per output edge: sigma_n^2 = (1/E_n) integral_T h2_n(d) S_n(d, f_w)/2 dd
    near DC, per rising edge: s_n(f) = (1/R_n) integral_T hr_n(d) sqrt(S_n(d, f)) dd, R_n = 1 | 2
    S_phi(f) at the output = (2 pi f_out)^2 sum_n (2 sigma_n^2/f_out + s_n(f)^2 - s_n(f_w)^2)

The CK tap buffer to the divider is in the loop and not counted here.

**Device noise (`noise.py`).** `.noise` with the sparse solver (KLU breaks `.noise`); a current noise
is a node's short-circuit current through a 0 V source copied into `spicerun.SENSE_OHM`. Ring node:
one vco_stage at each bias point of the cycle, inputs, outputs and starve biases held at the kick
run's voltages. Bias and vco_v2i: in lock (EN high, PRE low), the noise at VN referred to VCTRL, and
again with NBV held at its operating point (vco_v2i's own share; the bias's is the difference);
S_phi = Kvco^2 S_vctrl / f^2. Pump: OUT held at VCTRL, UP and DN both on and both off, averaged over
the REF cycle by the reset pulse's share. The 1/f noise is BSIM-CMG's default flicker parameters:
the ASAP7 cards carry none.

## loop

At N = 12 (6 GHz out), at signoff's corner, two runs:

1. Ring runs (ring, doubler, output buffer; CK loaded as by the divider; VCTRL and NBV from the
   bias's operating point): the band the search picks for 3.0 GHz at tap 3, confirmed on it and the
   band above, and that band at taps 0..7.
2. Calibration as the logic does it: counts at taps 3 and 7 in 128 ns windows, the lock tap
   interpolated between them, the trim from B + T = round(K N / dc).
3. Settling run (`settle.py`): pfd, cp, lpf and bias on transistors, the ring and divider as phase
   integrators (spice/behavioural.spice) fitted to step 1, from the chip's presets, with the lock
   tap's frequency error and 250 ps of phase error at release, until settled (or 400 cycles):
   start_phase_ps (at the first REF edge after release), lock_phase_ps (largest |error| over the
   last 16 cycles).
4. Transistor run: the whole loop on transistors (the idle gain counter replaced by its clock load),
   C1, C2, the pump's and the bias's slow nodes preset by `.ic` to the settling run's values, `uic`
   (the ring starts from 0 V); REF started from DIV's first fall with a phase step, then CYCLES
   reference cycles: count_err (cycles without 2N output edges, or with a correction of the wrong
   sign), power_mw and power by block over the last POWER_CYCLES cycles. A ring more than 1 % off
   N x 250 MHz in the open-loop probe fails the bench.
5. model_err_pct: `model.loop.phase_step_response` from the transistor run's first REF edge,
   largest gap as % of the step.

The phase error is DIV's falling edge minus REF's at the PFD's pins (positive: DIV lags).
`python3 benches/loop.py --full` (make loop-full) runs the whole loop on transistors for 40
reference cycles.

The settling run sequences the logic's pins itself: EN at EN_AT; PRE high with SEL at the lock tap
for PRESET_CYCLES; RSTB released so that DIV's first fall lags REF's by START_LAG; release with PRE
low, PFDEN high, BOOST and GEAR from `gear_beh` until LOCKWIN has been high at 8 REF edges in a row
(256 cycles at most). It stops once the lock monitor (REF and DIV through comparators, their XOR
through two 8 ns poles) has read under SETTLED_PS at SETTLED_EDGES edges in a row, or after
MAX_CYCLES; lock_phase_ps is then measured from the edges (doc/notes/loop-12).

## The ring in the product (`ring.py`)

The ring, doubler, output buffer into the spine and the divider on CK, with the bias cell either in
the run (VCTRL is VPRE with PRE high, stepped by SEL; the ring waits out NBV's filtered start) or by
its operating point (`bias_taps`: eight bias cells, one a tap, PRE high; VCTRL through C2's 1 pF,
NBV on the bias's filter capacitor), which drops the bias's 64 devices from every step and its
24-50 ns start. At a supply other than the corner's (osc's drift run) the operating point is the
bias's at that supply. Each run visits (band, tap) points and gives the mean VCTRL, the ring's
frequency from CK and the output's at the spine, over two periods of the slowest ring the point can
reach at any corner.

    python3 benches/noise_plot.py RUN_FOLDER/measured.json build/noise_tt.png
