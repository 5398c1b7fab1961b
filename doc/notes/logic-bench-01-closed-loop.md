# logic-bench-01: the logic bench closed around the model

What was built (branch logic):
- `tb/bandmaps.py`: the band maps `tests/cases/bandmap_<corner>_<temp>.json` from the six osc runs
  of doc/notes/osc-07 (their command.log's `# bands:` taps line and 32 `# band NN:` lines; tt and
  ss 125 C on c7746dd, ff -40 C on b5ddbb8, ss -40 C on df2b46c, tt -40 C and ff 125 C on
  f11b339), and the loop values `tests/cases/loopvalues_<corner>.json` from the model bench's
  measured dict (doc/notes/model-bench-09: tt 25 C and ff -40 C on be78d40, ss 125 C on 9879016).
  Each file says which run and script made it.
- `tb/plant.py`: ring, divider, gain counter, preset and the closed loop as the RTL's ports
  see them (rtl/README.md; tb/README.md has the details). Taps 1, 2, 4, 5, 6 are interpolated with ln f
  linear in the tap voltage between the osc runs' taps 0, 3 and 7. The loop is model.discrete's
  `Loop`, to which two things were added without changing its behaviour or tests: `gear_by_caller`
  (BOOST and GEAR are left to the caller, the RTL) and `div_remaining` (the loop starts from the
  divider's state), and `run_until(t)` (the loop extended to a time, not to an edge count).
- `tb/logic.py` and `tb/logic_cases.py`: bench `logic` (cocotb 2.1.0, Icarus 13), 50 cases
  (tb/README.md lists them), each PASS or FAIL with its reason; `failures`, `cal_fail_cases`,
  `cases`, `cpu_min`; exit 1 when Icarus or cocotb cannot run or a case has no verdict. Every
  release's first phase error is checked against model.corner.release's start (half a ring period
  + the tap's frequency error over one REF period + 20 ps for the plant's reading delay and
  whole-ps edges), added after the start found late in the first runs (rtl-05); a release outside it fails its case.
- The fault `tests/faults/logic_trim_floor.patch` ([[fault]] logic_trim_floor, fails
  spec:logic_bench): the trim division without its half-up term.
- Tests: tests/test_logic_plant.py (26: the osc log parse with known answers and with a band
  missing, a line garbled, taps not rising, no taps line, a band slower than the one below; a map
  file missing or garbled; the ln-f interpolation; search-window and gain counts against the model's
  floors; RSTB's hold; the divider's start when RSTB rises on REF's falling edge (inside the start
  bound) and on the release's rising edge (outside it); the closed loop's
  settling and the sign of its error; run_until against run;
  gear_by_caller; the bench's summary, a missing verdict, a garbled record).

## Runs

No ngspice. The last: commit ab2b9da (the plant in half REF cycles, the start check; the RTL of
rtl 9b6551a, whose rtl/*.sv are those of d59c47b, with RSTB raised on REF's falling edge before a
release, rtl-05).
- `signoff sim signoff/kilnpll.toml logic --corner tt --out runs/logic-5` (a scratch folder
  outside the project): failures = 0, cal_fail_cases = 2, cases = 50; rows logic_bench and
  logic_unreachable met; 90 releases, each first phase error inside the model's start; cpu_min =
  1.611 with the machine's load average at 8.6-9.8 on 8 cores (pytest beside it); 54,054 REF
  cycles simulated in all (the cases' own counts), the plant answering each half cycle. The same
  verdicts and figures on 4b366a6 (before the start check): cpu_min = 1.589 (signoff sim, load
  8.4-12.1) and 1.587 by hand (load 9.0-10.5).
- Cold start, ENABLE's edge to the later of locked and the plant's phase error inside 30 ps for
  good: 491-616 cycles (1.96-2.46 us, row 3.0 us) over the six maps and N = 8..12, the longest at
  ss -40 C N = 9; every entry (band, trim, saturation, tap) and both gain counts equal
  model.corner.calibrate on the same map.
- Relock from the table: 88-138 cycles at tt 125 C and ff -40 C, 88-194 at ss 125 C; the model's
  own relock from the same entries (model.corner.release at the corner's R, C and pump, plus the
  write's edge and the preset): 87-149 and 94-200; limit 220.
- The first phase errors after release: +24, +42, +53 ps (cold_tt_125_n10) and -56, -103, -136 ps
  (cold_ss_125_n12), inside the model's start of +-1/2 ring period.
- Faulted copy (git archive of ab2b9da, the patch applied): failures = 28 (trim one code low in 17
  cold starts and in every case that calibrates such a ratio), cpu_min = 1.631 (load 7.6-8.6); on
  4b366a6: 28, 1.231 (load 10.3).
- The start check on a copy of ab2b9da with RSTB's falling-edge flop taken out (`assign rstb =
  rstb_q`, the RTL before rtl-05): cold_tt_125_n10 and cal_all_steps_ff_-40 fail it (first phase
  error +1858 ps against a bound of +-292 ps at ff N = 8). Not kept as a fault.
- pytest: 604 passed (ab2b9da).

Earlier, with one step a REF cycle and the RTL's RSTB on the rising edge only (commit ffc395e, rtl
44d5e8d): the same 50 verdicts, cpu_min = 1.13 (signoff sim, load 7.7-10.5), 54,275 cycles; cold
start 491-627 cycles, relock 88-152 (tt, ff) and 147-210 (ss 125 C); first phase errors +1890 and
+1850 ps (the divider started on the release's rising edge, fixed by rtl-05). The half
steps read 1.59 CPU minutes against 1.13 at a similar load.

Design failures on the way (their notes): logic-bench-02 (a DIV edge of the last case hid the next
case's first fall), logic-bench-03 (the jitter case never put DIV across the sampling edge). The
lock-before-gear-kick loop that the bench found on a stand-in that followed the interface literally
is the RTL's doc/notes/rtl-03, fixed there.

## Seen and left

- The releases of the RTL before d59c47b started the divider on the release's REF rising edge, 2 ns
  off the PFD's edges; fixed in the RTL (rtl-05), and the plant answers half cycles
  since 4b366a6 so that RSTB's falling-edge rise is seen when it happens.
- Relock at ss 125 C reads 193-194 cycles against the budget of 220 (the model's 199-200).
- The loop values of a corner (model bench at one temperature) serve both of its maps.

## Not done

- signoff's own faults check was not run (it reruns the sign-off's rows); the patch was applied to
  a clean copy and the bench run by hand.
- No case with BOOST and GEAR apart (the plant refuses it: the model moves them together), and none
  with a band change while the loop is closed.
- The R10 binary-crossing slip cannot show in a zero-delay RTL simulation (all bits move together),
  so it is not a fault here.
