# faults: the two planted circuit faults (cp_up_switch_fins, lpf_c2_value)

The specification's check asks for four [[fault]] entries, two of them in circuits and one of those
moving a row of the model. These are the two in circuits, each a patch in tests/faults/ that
signoff applies to a copy of the project (`patch -p1`), rebuilt with `make -s netlists`; each
[[fault]] in signoff/kilnpll.toml names the one row that must go from pass to fail. A [[fault]]
reruns its row at every corner (tt, ss, ff), so each is aimed at a short bench.

## cp_up_switch_fins: cp's UP source switch at 256 fins (static_phase, pfdcp bench)

The slip: in cells/cp.sch the UP source switch NSUA is drawn with the 256 fins of the mirror device
NUA beside it, for 32 (1 switch fin per 8 mirror fins, cp-07). With its smaller drop UP's current
rises over DN's, and off it leaks eight times as much into the filter.

| pfdcp, main points (the pump of cp-07) | tt without | tt with | ss without | ss with | ff without | ff with |
|---|---|---|---|---|---|---|
| UP / DN at T = 31 (uA) | 99.05 / 99.10 | 150.92 / 99.10 | 77.50 / 77.65 | 117.86 / 77.47 | 128.29 / 128.34 | 199.92 / 128.34 |
| idle pump's net current into OUT, pump_leak_na (nA) | -0.48 | +2.20 | +18.66 | +187.85 | -0.66 | -0.65 |
| zero-charge offset, taps 0..7 (ps) | -2.11 .. -1.42 | | -5.96 .. +0.07 | -86.96 .. -83.19 | -2.15 .. -0.42 | |
| static_phase (at most 20 ps) | 2.110 | 52.85 | 5.963 | 86.96 | 2.152 | 52.51 |
| ref_spur (at most -35 dBc) | -69.37 | -47.84 | -68.83 | -43.89 | -64.60 | -44.19 |

Runs: `signoff sim signoff/kilnpll.toml pfdcp --corner C --at cw=1.5e-16 --at cspine=5e-14` (the
main point only), without the slip on this branch's tree (commit 40703d0, the lpf of R 10k, C1 25p,
C2 1p), with it on `git archive` of the same commit with the patch applied and `make -s netlists`
run. CPU minutes with the slip: 1.59 (tt), 1.25 (ss), 1.33 (ff); each ran one pump deck more than a
clean run (every tap's zero past the first two offsets: the line's offset, pfdcp-06).

The first cut's slip (64 fins for 16 on the lvt switch) read 39.82 / 96.94 / 48.58 ps at tt / ss /
ff; on cp-07's cell the same slip, the mirror's count copied onto its switch, is 8x rather than 4x,
and still fails at every corner. The switch drawn in the first cut's lvt flavour at 32 fins was
weighed and not planted: about 140 nA more leakage at ss, about 8 ps more static phase there, under
the row (estimated from the leakage per fin, not run).

## lpf_c2_value: the filter's C2 written 12.5p for 1.25p (peaking, model bench)

The slip: in cells/lpf.sch C2's value is `{12.5p*kc}` for `{1.25p*kc}`, its decimal point one place
late. The model bench reads R, C1 and C2 from the built netlist (benches/lpfread.py), so the model's
loop takes the third pole at 1/(2 pi R C1 C2/(C1 + C2)) = 5.9 MHz (R = 2.5k, C1 = 75p), under the
loop's 10 MHz bandwidth, for 52 MHz.

Estimate on the filter of lpf-01 (`python3 -m model.loop`, N = 12, Kvco 4.7 GHz/V, fref 250 MHz),
not yet a bench run: the pump at the new current is another branch's, and on the filter branch the
model bench's peaking already reads 2.69 dB at tt without the slip (the first pump's current with
the new filter), so the catch is checked on the merged design.

| Icp | peaking without | peaking with | bw without | bw with |
|---|---|---|---|---|
| 40 uA | 0.84 dB | 2.93 dB | 7.8 MHz | 7.3 MHz |
| 52 uA | 0.68 dB | 3.52 dB | 10.3 MHz | 8.7 MHz |
| 40 / 52 uA at N = 8 (same Kvco) | | 3.91 / 4.73 dB | | |

The model bench prints the worst peaking over N = 8..12 and the crossed kr/kc pairs, so its figure
with the slip sits at or above these. The bench still gives its figures with the slip: its preset
run (benches/blocks.py, three bias + lpf copies) settles C2 through its own 16-fin PRE switch in
43.8 / 75.6 / 25.0 ns at tt / ss / ff (scratch run of that function on the patched cells), inside
the 120 ns windows; with the switch at 8 fins it took 103.8 ns at ss, 4.5 ns from the window's last
tenth, where the measure fails and the bench would stop (a fault that only stops its bench is no
catch), which is one reason the switch has 16 fins.

First filter (R 10k, C1 25p, C2 1p), the slip then `{10p*kc}` for `{1p*kc}`, on the model bench:

| model bench | tt without (doc/datasheet.md: `make` at tt) | tt with | ss with | ff with |
|---|---|---|---|---|
| peaking (at most 1.5 dB) | 0.934 dB | 9.385 dB | 9.369 dB | 9.315 dB |
| bw_low (at least 6 MHz) | 10.37 MHz | 4.32 MHz | 4.42 MHz | 4.32 MHz |
| relock (at most 1 us) | 0.848 us | 1.024 us | 1.000 us | 0.960 us |
| jitter (at most 5 ps; pending) | 9.37 ps (also the last CI's, 9483755) | 19.2 ps | | |

Peaking was the row named: the slip moved it by 8 dB at every corner, far from its bar, where bw_low
and relock moved by less.

## Checked

- The new lpf_c2_value patch applies to a clean copy of the filter branch (`git archive` of HEAD,
  `patch -p1`, `make -s netlists`: lpf.spice carries `C2 VCTRL VSS {12.5p*kc}`); the rest of this
  section is of the first filter's patch.
- Each patch applies to a clean copy of the tree (`git archive` of the commit into a scratch folder,
  `patch -p1`, then `make -s netlists`: cp.spice carries `NSUA ... nfin=256`, lpf.spice `C2 VCTRL VSS
  {10p*kc}`).
- The row fails with it, by a plain `signoff sim` of its bench on the patched copy: pfdcp at tt, ss
  and ff, main points (cp-07's slip: static_phase 52.85 / 86.96 / 52.51 ps, CPU 1.59 / 1.25 / 1.33
  min; the first cut's slip read 96.94 ps at ss, CPU 3.62 min, its doubled-wire point 101.82 ps);
  model at tt, 25 C (peaking 9.385 dB, CPU 3.82 min).
- Then by signoff itself (the first cut's slip; cp-07's was not rerun this way), the way its faults
  check reruns a row:
  `signoff run signoff/kilnpll.toml --only =spec --items=ROW -j 1` in the patched copy, the same
  command line that the faults check gives the copy (its `-j` is the cores over the faults).
  See the table below.
- A `signoff run --only faults` alone would run the whole spec check again first, unpatched, for the
  items to compare with (signoff takes them from the same run's spec check when there is one, as in
  CI): that costs a whole sign-off, and was not run here.

## CPU of the faults' reruns

Each rerun by `signoff run signoff/kilnpll.toml --only =spec --items=ROW -j 1` in the patched copy
(the faults check's own command line), timed by /usr/bin/time around it:

| fault | row | verdict (tt / ss / ff) | cpu_min per run (tt / ss / ff) | CPU minutes in all | wall |
|---|---|---|---|---|---|
| cp_up_switch_fins (the first cut's slip) | static_phase | fail: 39.82 / 96.94 / 48.58 ps | 2.36 / 2.27 / 3.19 | 7.86 | 7.9 min |
| lpf_c2_value | peaking | fail: 9.385 / 9.369 / 9.315 dB | 3.35 / 2.74 / 5.22 | 11.38 | 15.2 min |
| both | | | | 19.2 | |

The machine was shared (load average 7-11 on 8 cores) while these ran, so the minutes read high; the
last CI's clean runs at the same corners read 1.9 / 1.6 / 2.4 (pfdcp) and 3.2 / 2.9 / 4.6 (model).
The pfdcp reruns with the slip each run one pump deck more than a clean run (all eight taps at the
line's offset); before pfdcp-06's second change (WIDE's offset first, then the line's) they ran three
more and cost 3.07 / 2.65 / 2.94 (8.7 in all) with the same figures to 0.07 ps.

The two leave about 0.8 of the 20 CPU minutes that the plan gives the faults' reruns (doc/ci-time.md)
for fault-logic and fault-layout, on this loaded machine; the model bench's three runs are 60 % of it.
What would give room, not done: a cheaper model bench (its runs for the phase noise, isf, additive, noise_ring and
noise_fm, serve only the jitter rows and cost 1.41 / 0.90 / 2.45 of these reruns' minutes at tt /
ss / ff), or a catch on one
corner, which signoff does not offer (a [[fault]] reruns its row at every corner).
