# faults: the two planted circuit faults (cp_up_switch_fins, lpf_c2_value)

The specification's check asks for four [[fault]] entries, two of them in circuits and one of those
moving a row of the model. These are the two in circuits, each a patch in tests/faults/ that
signoff applies to a copy of the project (`patch -p1`), rebuilt with `make -s netlists`; each
[[fault]] in signoff/kilnpll.toml names the one row that must go from pass to fail. A [[fault]]
reruns its row at every corner (tt, ss, ff), so each is aimed at a short bench.

## cp_up_switch_fins: cp's UP source switch at 64 fins (static_phase, pfdcp bench)

The slip: in cells/cp.sch the UP source switch NSUA is drawn with the 64 fins of the mirror device
NUA beside it, for 16 (1 switch fin per 4 mirror fins). Off between the pulses, it leaks about four
times as much into the filter, and with its smaller drop UP's pulse current rises over DN's.

| pfdcp at ss, 125 C | without (64b1339 + pfdcp-06's bench) | with the slip |
|---|---|---|
| idle pump's net leakage into OUT, tap 0 (from the predicted zero) | 41 nA | 229 nA |
| UP / DN at T = 31 | 19.64 / 19.65 uA | 23.10 / 19.45 uA |
| zero-charge offset, taps 0..7 | -12.0 .. -7.2 ps | -96.9 .. -94.2 ps |
| static_phase (at most 20 ps) | 12.02 ps | 96.94 ps |
| ref_spur (at most -35 dBc) | -64.2 dBc | -48.0 dBc |

At tt and ff, where the idle leakage is small, the slip reads 39.82 and 48.58 ps: UP's current at
T = 31 is 29.38 against DN's 24.89 uA at tt and 38.79 against 32.29 at ff (18 and 20 % over). With
the doubled wires at ss it reads 101.82 ps (static_phase_w2). The first run with the slip ended
with no figure: its zero lay past the one further offset that the bench then ran, and a fault that
only stops its bench is no catch; the bench now follows such a zero to a measured figure
(pfdcp-06-far-zero.md).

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
  `patch -p1`, then `make -s netlists`: cp.spice carries `NSUA ... nfin=64`, lpf.spice `C2 VCTRL VSS
  {10p*kc}`).
- The row fails with it, by a plain `signoff sim` of its bench on the patched copy: pfdcp at ss,
  125 C (static_phase 96.94 ps, CPU 3.62 min; its doubled-wire point 101.82 ps, 4.22 min); model at
  tt, 25 C (peaking 9.385 dB, CPU 3.82 min).
- Then by signoff itself, the way its faults check reruns a row:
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
| cp_up_switch_fins | static_phase | fail: 39.82 / 96.94 / 48.58 ps | 2.36 / 2.27 / 3.19 | 7.86 | 7.9 min |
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
