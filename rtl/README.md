# rtl

The calibration and control logic of kilnpll, `kilnpll_ctrl`, in synthesisable SystemVerilog: one
module a file. Its interface (ports, registers, sequence) is the one the logic bench is built
against; where the RTL differs from `model/corner.py`'s cycle counts, the section Differences says
so. `make rtl-lint` reads it in Icarus 13, Verilator (`--lint-only -Wall`) and Yosys (`read_slang`,
`synth`), and fails on any warning or error (tests/test_rtl.py runs it).

| file | module |
|---|---|
| `kilnpll_ctrl.sv` | the top: reset synchroniser, DIV counter and its crossing, LOCKWIN's flops, registers, sequencer |
| `kilnpll_rstsync.sv` | rst_n asserted asynchronously, released on the second REF edge |
| `kilnpll_divcnt.sv` | the 10-bit count of DIV's falling edges, in DIV's domain, held as Gray code in flops |
| `kilnpll_sync2.sv` | two flops on REF rising (the Gray bits; LOCKWIN) |
| `kilnpll_gray2bin.sv` | the synchronised Gray count back to binary |
| `kilnpll_regs.sv` | the register bus, the write strobes, the read multiplexer |
| `kilnpll_seq.sv` | the sequencer: start, band search, gain counts, table, release, lock, loss of lock, fail causes |
| `kilnpll_trim.sv` | the trim law B + T = round(157 N / dc), a 13-cycle restoring division |
| `kilnpll_tap.sv` | the lock tap, seven tests in log2 |
| `kilnpll_log2.sv` | log2 of a 10-bit count by shift and add, 14 cycles |

Synthesis (`yosys read_slang; synth -top kilnpll_ctrl`): 5,270 generic cells, 538 of them flops,
no latch (doc/notes/rtl-01 has the parts).

The reset bench (`tb/reset.py`, signoff bench `reset`, row logic_reset) starts kilnpll_ctrl in
Icarus from 20 seeds of random flop contents and from the all-X start, applies reset with REF
running and DIV toggling or still, and counts the output bits left X or Z.

## Registers (8 bits on REF; unused bits read 0; writes to read-only addresses are ignored)

| addr | name | bits |
|---|---|---|
| 0x0 | CTRL (rw) | [0] ENABLE [1] CAL_ALL [2] OVR_BAND [3] OVR_TRIM [4] OVR_TAP [5] RECAL (write 1: recalibrate the ratio in RATIO in full; reads 0) |
| 0x1 | RATIO (rw) | [2:0] P, N = 8 + P; a write of 5..7 is ignored |
| 0x2 | STATUS (r; write 1 to bit 3 clears it) | [0] locked [1] cal_done (the ratio in use has a valid entry) [2] cal_fail [3] lol (sticky) [4] trim_sat (the entry in use saturated) [5] busy (starting, calibrating or releasing) |
| 0x3 | CAUSE (r) | [0] BAND31_SLOW [1] BAND0_FAST [2] ZERO_COUNT [3] DC_NONPOS [4] NO_LOCK [5] LOL_REPEAT; cleared when ENABLE rises or RECAL is written |
| 0x4 | BAND (rw) | [4:0] written: the override; read: BAND at the pins |
| 0x5 | TRIM (rw) | [4:0] written: the override; read: T at the pins |
| 0x6 | TAP (rw) | [2:0] written: the override; read: the lock tap in use (the override when OVR_TAP is set) |
| 0x7 | TSEL (rw) | [2:0] the table entry read at 0x8-0xA (5..7 read as an empty entry) |
| 0x8 | TBAND (r) | [4:0] band, [7] valid |
| 0x9 | TTRIM (r) | [4:0] trim, [5] saturated |
| 0xA | TTAP (r) | [2:0] lock tap |
| 0xB, 0xC, 0xD | C3, C7, CHI (r) | c3[7:0], c7[7:0], {c7[9:8], c3[9:8]}: the last gain counts |
| 0xE | ID (r) | 8'h6B |
| 0xF | - | 0 |

What a write does (it acts on the REF edge after the write's edge):
- ENABLE 0 -> 1: cause cleared, cal_fail cleared, EN; the cold start calibrates the ratio in RATIO
  in full (its entry is invalidated first), or all five from P = 0 when CAL_ALL is set, then
  releases the ratio in RATIO. ENABLE 1 -> 0: every output to its idle value (EN, PRE, PFDEN,
  BOOST, GEAR, RSTB, GATE low; SEL, BAND, TRIM, P 0; locked and cal_fail 0); the table is kept.
- CAL_ALL: any CTRL write with bits 0 and 1 set while enabled calibrates all five now (P = 0..4),
  then releases the ratio in RATIO. The bit is kept and applies again at the next start.
- RECAL (with ENABLE 1): cause and cal_fail cleared, a full calibration of RATIO's ratio (a CAL_ALL
  under way is given up). Band and trim come from a calibration (or the overrides) and are then
  held: nothing tracks temperature. Bandwidth and peaking hold after a trim at the operating
  temperature (datasheet, section 6), so after a large temperature change since the calibration,
  write RECAL; the other ratios' entries were made at their own calibrations' temperatures, and
  CAL_ALL remakes all five.
- RATIO while enabled: during a calibration, nothing at once: the calibration finishes under its
  latched N (R8), and at its end the ratio in RATIO is taken (released from its entry if valid,
  else calibrated). While releasing, locked or failed: released from the entry at once if valid,
  else calibrated in full.
- OVR_BAND/OVR_TRIM/OVR_TAP: from the release on (and at once while released), BAND, T and SEL at
  release come from the BAND, TRIM and TAP registers in place of the entry's; the calibration
  itself is not changed.

## Sequence (REF cycles; model/corner.py's constants)

The write of ENABLE is taken on edge W; EN rises on edge W + 1.

| phase | cycles | outputs | source |
|---|---|---|---|
| start | 20 | EN, PRE, SEL 3, RSTB low, BAND 16 | START_CYCLES |
| preset before the search | 20 | PRE, SEL 3, RSTB low, BAND 16 | PRESET_CYCLES |
| band search, MSB first | 34, 34, 34, 66, 66 | SEL 3, BAND = kept bits + trial bit, RSTB low in each window's last cycle | SEARCH_WINDOWS + SEARCH_EXTRA |
| gain, tap 3 | 20 + 32 | preset (RSTB low), then GATE high with RSTB high | PRESET_CYCLES, GATE_CYCLES |
| gain, tap 7 | 20 + 32 | c3 read in the preset's first cycle (RSTB still high), then RSTB low, GATE | as above |
| gain, tap 0 (only band 0 with c3 > 32 N) | 20 + 32 | c7 read in the preset's first cycle | BAND0_FAST's rule |
| read, checks, lock tap and trim | 25 | PRE, SEL of the last count; c7 (or c0) read in its first cycle | `TAP_CYCLES` (not in the model: Differences) |
| lock-tap preset | 20 | PRE, SEL = lock tap, BAND, T, P of the entry, RSTB low | PRESET_CYCLES |
| release | until lock, <= 200 | PFDEN, RSTB high, BOOST and GEAR until LOCKWIN has held 8 (<= 256) | GEAR_HOLD, GEAR_MAX |

At release RSTB rises on REF's falling edge half a cycle before the release edge (PRE falls,
PFDEN, BOOST and GEAR rise on the release edge), one REF cycle before REF's first falling edge
after the release. The divider's first fall comes on the 9th CK rising edge after RSTB
(datasheet, div), so it leads that REF edge by N - 9 ring periods (three at N = 12, about 1 ns)
and lags it by one at N = 8; model.corner.release starts from phases within +-1/2 ring period,
which cover none of these but N = 9's. Everywhere else RSTB moves on REF's rising edge.

Cold start, ENABLE's edge to release: 1 + 20 + 20 + 234 + 104 + 25 + 20 = 424 cycles (448 with the
count at tap 0); with CAL_ALL each further ratio adds 20 + 234 + 104 + 25. A relock from a valid
entry: 1 + 20 cycles from the RATIO write's edge to release.

The search window: RSTB rises at the window's start t0 (the divider starts from phase 0) and falls
in its last cycle. The synchroniser shows the count at t0 at the end of cycle 1 (the window's
base) and the count at t0 + W at the end of cycle W + 1, where the bit is decided: kept when the
difference is below W (the ring is slower than N x 250 MHz), and a difference of 0 fails the
calibration (ZERO_COUNT). The next trial band and the next window's RSTB rise take the same edge.

Gain: `dc = c7 - c3`; `B + T = floor((2 * 157 * N + dc) / (2 * dc))` (model.corner.trim_code),
T clipped to 0..31 and saturation flagged. Lock tap: model.corner.lock_tap; k >= j exactly when
8 log2(32 N / c3) >= (2 j - 7) log2(c7 / c3), tested for j = 1..7 (`kilnpll_tap`).

The entry (band, trim, saturated, tap, valid) is written at the end of each calibration for the
ratio it calibrated, and invalidated when that ratio's calibration starts, when its release does
not lock, and when its lock is lost.

## Fail causes

Checked in the second cycle of the read/checks phase (ZERO_COUNT of a search window at its end);
each sets its CAUSE bit, cal_fail, and leaves the loop open at tap 4 (PRE 1, SEL 4, PFDEN, BOOST,
GEAR 0), the entry under calibration invalid, until ENABLE, RECAL, CAL_ALL or RATIO is written.
A failure inside a CAL_ALL stops it there.

| cause | when |
|---|---|
| BAND31_SLOW | the search ended on band 31 and c7 < 32 N |
| BAND0_FAST | the search ended on band 0, 32 N < c3, and the count at tap 0 (its own preset and GATE) > 32 N |
| ZERO_COUNT | a search window counted no DIV edge, or c3 = 0 (the ring stopped; the model's lock_tap needs c3 > 0) |
| DC_NONPOS | c7 - c3 <= 0 |
| NO_LOCK | a release did not lock in 200 cycles twice in a row (the first time: entry invalidated, the ratio calibrated in full) |
| LOL_REPEAT | a third loss of lock in one streak (two recalibrations after losses of lock that lost lock again) |

## Lock and loss of lock

From the release (cycle 0 is the first cycle with PFDEN high), DIV is counted in REF-aligned
windows of 32 cycles. BOOST and GEAR fall when LOCKWIN has held 8 cycles or at cycle 256.
- Lock: the last two windows counted 32 each, and LOCKWIN has held 16 cycles counted from GEAR's
  fall (Differences, 3); decided at window ends only.
- No lock 200 cycles after release: the entry is invalidated and the ratio calibrated in full; a
  second such release in a row sets NO_LOCK. The count of such releases clears at lock and when
  ENABLE, RECAL, CAL_ALL or RATIO is written.
- Loss of lock while locked: two windows in a row whose count is off 32 by 2 or more, or LOCKWIN low
  8 cycles: locked 0, lol 1 (sticky), the entry invalidated, the ratio calibrated in full. A streak
  of losses of lock counts them: the third sets LOL_REPEAT. The streak clears when ENABLE, RECAL,
  CAL_ALL or RATIO is written, and after lock has held 65,535 cycles (262 us; an RTL choice, so that
  rare losses of lock far apart never add up to a failure).

## Clock crossings

Every flop is on REF's rising edge except the DIV counter's (DIV's falling edge) and one on REF's
falling edge, `rel_early` in kilnpll_seq, which raises RSTB half a cycle before the release edge
(doc/notes/rtl-05). The interface said every flop but the DIV counter's is on REF's rising edge;
this one is the change, recorded here as the interface asks, since the logic bench showed the
release half a REF period late. RSTB is the OR of that flop and its
rising-edge flop, which never change on the same edge (no glitch); the path into `rel_early` is a
half-cycle path (2 ns) for the flow.

- DIV: a 10-bit binary counter on DIV's falling edge, its Gray code in flops (`kilnpll_divcnt`),
  two flops on REF rising (`kilnpll_sync2`), back to binary on REF (R10). In lock DIV falls near
  REF's falling edge, 2 ns from the sampling edge; away from lock a sample that meets an edge reads
  the count before or after it (one Gray bit moves), a count of +-1 in a window. Windows take
  differences, so the counter needs no reset between them; it is cleared only by the reset.
- LOCKWIN: two flops on REF rising (the PFD changes it near REF's falling edge).
- C[9:0]: not synchronised: read on the REF edge one cycle after GATE fell (frozen), before RSTB
  falls again to clear it.
- rst_n: asserted asynchronously, released on the second REF edge after it rises; the DIV counter
  takes the synchronised reset (its release is asynchronous to DIV, which at worst moves the base
  of the first window, never a difference within one).

## Differences from model/corner.py

Items 1 and 3 were differences when the RTL was first built; model/corner.py counts them since
commit ef343b7 (the write's edge, `TAP_CYCLES` in the cold start, lock's 16 from GEAR's fall).

1. The read of c7, the checks, the lock tap and the trim take `TAP_CYCLES` = 25 REF cycles (100 ns)
   between the end of the gain count at tap 7 (or 0) and the lock-tap preset. Cold start before
   release: 423 cycles from EN, 424 from ENABLE's edge. An exact test in integers needs products up
   to 130 bits (a^13 with a = c3) and synthesised to 21,850 generic cells (doc/notes/rtl-02).
2. The lock tap is computed in log2 with an error under 2^-25 in each logarithm, so it can differ
   from the model's float only where 3 + 4 ln(32 N / c3) / ln(c7 / c3) + 1/2 lies within about
   1e-5 of an integer (a tie); tests/test_rtl.py finds no difference on 1,510 cases.
3. Lock counts LOCKWIN's 16 cycles from GEAR's fall, not from the release (doc/notes/rtl-03: the
   gear kick after GEAR's fall holds LOCKWIN low for up to ~20 cycles, and a lock declared before it
   was lost at once, in a loop of recalibrations).
4. The two flops of each crossing delay what the logic sees: the decision that the model makes at
   REF cycle k (its lockwin[k], its windows ending at k) is made on the REF rising edge 3 cycles
   later, so BOOST and GEAR end 2 cycles after the model's and locked rises 3 cycles after the
   logic's k in model.corner.lock_cycle. The first two LOCKWIN samples after release predate it
   and are not counted.
5. c3 = 0 fails with ZERO_COUNT (the model raises an error).

## Lint waivers

None: Icarus 13 (`-g2012 -Wall`), Verilator 5 (`--lint-only -Wall`) and Yosys (`read_slang`,
`synth`, `check -assert`) read the sources with no warning. Two signals that are read only in part
are named `unused_*` (Verilator's convention): CTRL writes' bits 7:6, ENABLE's level at the top (the
sequencer acts on its write strobes) and the engines' busy flags.

Rules the logic must keep, found after the design review (the review's record; each comes with a
case in the logic bench). Where each is built follows it in brackets.

- A release with no exit: if lock is not reached 200 reference cycles after release (for example a
  stored band that no longer reaches the target after the die warmed), the entry is invalidated and
  that ratio is calibrated in full; after two such failures cal_fail is set with a cause bit of its
  own. Bench case: a stale entry (band map moved after CAL_ALL) must end in lock or in cal_fail,
  never in a wait with locked = 0 and cal_fail = 0.
  [Built: `kilnpll_seq`, S_TRACK, `NO_LOCK_AT` and `nolock1`; cause bit NO_LOCK.]
- The gain counter is read as an absolute count: the logic pulses RSTB (which clears C[9:0] in the
  divider) before each GATE window, and takes dc as the difference of two cleared readings.
  [Built: `kilnpll_seq`, RSTB low through each gain preset (S_G3P, S_G7P, S_G0P) and high through
  GATE and the read that follows it.]
- A band search that ends on BAND 31 still slow at tap 3 (or on BAND 0 still fast) is not by itself
  a failure: the converter's tuning is flat over taps 0..3 and steep above (doc/notes/vco-08), so at
  ss band 31's tap 3 falls below 3.0 GHz while its tap 7 still reaches it (model bench at ss:
  search_rail_3g = 1). The fail causes "BAND 31 still slow" and "BAND 0 still fast" are set only when
  the gain counts then show the target outside the band's taps: the count at tap 7 below the target
  on BAND 31, or, on BAND 0 with the target below the count at tap 3, one more count at tap 0 (its
  own preset and window) above the target; the model prints such a ratio as lock_outside_taps.
  [Built: `kilnpll_seq`, `f_b31`, `f_b0` and the extra count S_G0P/S_G0G.]
- The gain counts are taken at taps 3 and 7 (dc = c7 - c3), where the loop locks: the search leaves
  the target at or above tap 3, and the converter's tuning bends below it (doc/notes/model-04). The
  trim law is B + T = round(K N / dc) with K = 157 (`model.corner.TRIM_K`).
  [Built: `kilnpll_seq` (S_G3P..S_G7G) and `kilnpll_trim`.]
- The lock tap is interpolated in ln f between the counts at taps 3 and 7 (doc/notes/model-03,
  model-04): k = round(3 + 4 ln(32 N / c3) / ln(c7 / c3)), clipped to 0..7, as
  `model.corner.lock_tap`.
  [Built: `kilnpll_tap` with `kilnpll_log2`: the comparison in log2, not in ln (the ratio of two
  logarithms does not depend on the base).]
