# tb

The logic's self-checking bench: `kilnpll_ctrl` (rtl/) in Icarus, closed by cocotb around the plant,
a Python model of what the logic sees of the analog part; and its reset test (below).

| file | what |
|---|---|
| `logic.py` | bench `logic` (signoff/kilnpll.toml): builds rtl/*.sv in Icarus, runs the cases, prints each verdict, `failures`, `cal_fail_cases`, `cases`, `cpu_min` |
| `logic_cases.py` | the cocotb module: the harness (REF clock, the plant each cycle, DIV and LOCKWIN edges at their ps times, the register bus) and the cases |
| `plant.py` | the plant: band maps, ring, divider, gain counter, preset, the closed loop (model.discrete's `Loop` with BOOST and GEAR from the RTL) |
| `bandmaps.py` | writes `tests/cases/bandmap_<corner>_<temp>.json` from an osc run's log and `tests/cases/loopvalues_<corner>.json` from the model bench's measured dict |

    python3 tb/logic.py                          every case (about 1 CPU minute)
    LOGIC_CASES=cold_tt,lol python3 tb/logic.py  the cases whose names start so
    signoff sim signoff/kilnpll.toml logic --corner tt --out DIR

`logic.py` prints each case's verdict (`# PASS name: ...` / `# FAIL name: ...`), then `failures` (row
logic_bench), `cal_fail_cases` (cases with a target outside every band where cal_fail came with the
right cause, the loop open at tap 4 and STATUS right; row logic_unreachable), `cases` and `cpu_min`,
and lists every failing case by name. `logic_cases.py` writes each case's verdict to the JSON file
named by `$LOGIC_RESULTS` as the case ends. A failed case is a figure, not an exit; the bench exits 1
when Icarus or cocotb cannot build or run the RTL, or a case has no verdict (the simulation stopped
before it ended).

`bandmaps.py` takes RUN, the run its input came from (bench, corner, temperature, commit), and writes
it into the file beside the script's name.

## The plant

- Ring: f(band, VCTRL) from the osc runs' band maps (32 bands at taps 0, 3 and 7, six corner and
  temperature points). Taps 1, 2, 4, 5, 6 are filled with ln f linear in the tap voltage between the
  measured taps; the 32 x 8 table then goes through `model.corner.BandMap` and
  `model.discrete.BandRing` (f piecewise linear in VCTRL between taps), the same objects that
  `model.corner.calibrate` uses for the expected table entries. EN low stops the ring.
- Divider: DIV falls every N = 8 + P ring cycles and rises half-way; RSTB low holds it high with no
  falling edge and clears C[9:0]; on RSTB's rise its first fall comes N ring cycles later (the
  chip's divider falls first on the 9th CK rising edge, N - 9 ring periods earlier: rtl/README.md,
  Sequence).
- Gain counter: ring cycles while GATE (and RSTB) is high, mod 1024; the pins read X while GATE is
  high and the frozen count while it is low.
- VCTRL: PRE high moves both filter nodes to the tap as exp(-t / tau), tau from the model bench's
  settling time from 0 V to tap 3 (within 2 mV); PRE low and PFDEN high run `model.discrete.Loop`
  (pump unit and base, boost gain, up/down mismatch, R, C1, C2 from the model bench at the map's
  corner; `gear_by_caller`, so BOOST and GEAR are the RTL's, which must move them together); both low,
  the filter holds. LOCKWIN: the loop's (the last UP/DN difference under 60 ps, set at each PFD
  reset), low while PFDEN is low.
- The logic's outputs are read 1 ps after each REF edge (rising and falling: RSTB may rise on the
  falling edge before a release) and answered for that half cycle; DIV and LOCKWIN edges are driven
  at their own ps times. The loop values come from the model bench at
  tt 25 C, ss 125 C and ff -40 C and serve both temperatures' maps of their corner.

## The cases

`registers` (reset values, ID, unused bits, read-only addresses, RATIO 5..7 ignored); `cold_<map>_n<N>`
for the six maps and N = 8..12 (entry and gain counts equal `model.corner.calibrate`, STATUS, the
pins, STATUS busy alone 30 cycles in, lock within 3.0 us); `cal_all_steps_<map>` (CAL_ALL fills the five entries; ratio steps up
and down relock from the table within 220 cycles where the model's own relock is within 220, else
the 1.0 us row); `visits_tt_125` (cold start at 12, first visit to 11, back to 12, 11 again); `cal_all_while_locked_tt_-40` (CAL_ALL written while locked: five
entries now, then the ratio locked again); `above_every_band` and `below_every_band` (map
x0.5 and x3: cal_fail with BAND31_SLOW / BAND0_FAST, loop open at tap 4; then RECAL on the real map
clears CAUSE and locks); `ring_stopped` (ZERO_COUNT; ENABLE again clears CAUSE and cal_fail); `dc_not_positive` (taps 4..7 flat: DC_NONPOS);
`no_lock_dead_pump` (NO_LOCK after two calibrations); `stale_<corner>` (CAL_ALL on the -40 C map,
the map swapped to 125 C, four ratio writes: each ends in lock or cal_fail, never a wait) and
`stale_beyond_drift_ss` (the 125 C map x0.9); `lol_kick_tt_125` (a phase kick of 2.5 DIV periods:
lol, recalibration, relock, lol cleared by writing 1); `lol_repeat_tt_125` (three kicks, each after relock:
cal_fail with LOL_REPEAT at the third); `ratio_mid_search_tt_125` (the calibration
finishes under its latched N, then the new ratio); `jitter_n8_tt_125` (DIV at the logic's pin +-20 ps
through a cold start, then moved onto REF's rising edge +-50 ps for sixteen lock windows); and
`overrides_tt_125`. A lock counts when locked is set and the plant's phase error stays within 30 ps
(the model's rule) for the 64 cycles that follow. In every case, each release's first phase error
must lie within model.corner.release's start: half a ring period, plus the tap's frequency error
over one REF period, plus 20 ps for the plant's 1 ps reading delay and whole-ps edges (its divider
has no delay of its own); a release outside it fails the case.

## The reset test

`reset.py` (bench `reset`, row logic_reset) and `reset_cocotb.py`, its cocotb test: kilnpll_ctrl in
Icarus (cocotb 2.1) from 20 fixed seeds of random contents in every flop and memory word (the
variables the rtl's always_ff blocks assign; DIV toggling on even seeds, still on odd ones) and
from Icarus's all-X start; rst_n low for 5 REF cycles with REF running; every output bit read at
the end of the reset and 4 cycles after its release. Prints unknown_outputs, seeds and cpu_min;
exits non-zero when Icarus or cocotb can't run or a run gives no reading. The folder is SIGNOFF_DIR when signoff runs
it, else build/reset. `reset_cocotb.py` reads RESET_SEED (an integer: every variable that an
always_ff block assigns, listed per module in RESET_STATE by reset.py, gets random bits from it; "x":
nothing deposited, Icarus's all-X start), RESET_DIV ("toggle" or "still"), RESET_RESULT (the JSON
file to write) and RESET_FORCE_X (an output forced to X through the run, a planted fault for the
tests). Inputs are driven from time 0 (REF at 4 ns, rst_n low, addr, wdata, gcnt and lockwin random,
wr 0, div toggling at 3.2 ns or held) and rst_n is released on a falling edge of REF; a bit counts as
unknown when it is X or Z at either reading.
