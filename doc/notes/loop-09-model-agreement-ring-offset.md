# Loop 9: the model missed the transistor run by the ring's offset, not by its loop

Case: model_agreement (loop.model_err_pct <= 20 %) failed: 29.5 % at ss and 22.6 % at ff in
`signoff sim` runs of the tree before this change (22.9 % at ff recomputed from the last CI's
transistor table, whose pump deck had failed first); 11.4 % at tt with a 28 ns release (CI) and 4.7 %
with 40 ns. The loop bench's transistor run feeds the model (model.loop,
phase_step_response) with Icp, R, C1, C2, Kvco and the filter's state at the first judged REF edge,
v1 and v2 relative to the ring's lock voltage, which the bench read from an open-loop probe: the ring's
frequency and VCTRL over the 2 ns before the divider's release.

## Cause

The ring's lock voltage was not the same in the probe and in the ten judged cycles. Read cycle by
cycle from the transistor tables (VCTRL less (f_ring - 3 GHz)/Kvco over 2 ns windows):

| run | in the probe | in the judged cycles | model_err_pct | with the judged cycles' value |
|---|---|---|---|---|
| tt, release 28 ns (CI) | 0.3556 V, still falling 0.1 mV/2 ns | 0.3551 V, then 0.3555 V from 66 ns | 11.4 | 2.9 |
| ss, release 40 ns (`signoff sim`, the tree before) | 0.3455 V, still falling | 0.3443-0.3444 V from 52 ns | 29.5 | 2.3 |
| ff, release 38 ns (CI) | 0.3594 V, flat | 0.3600 V from the first pump pulse | 22.9 | 0.5 |

The VCTRL trajectories of model and transistors agreed to 0.03 mV over the first cycles: the pump,
the filter and Kvco were close. Two things moved the ring under the loop, both in the bias's
start-up, which the run's start from 0 V (uic) left going:

1. NBV, the ring's floor bias, charges from 0 V through the bias's start window (RD*CD, which closes
   44-99 ns after EN, bias-12) and was still rising at the release at tt and ss (the ring still
   speeding up, 0.1 %/4 ns at ss 125 C at 40 ns). When the window closed inside the judged cycles
   (68 ns at tt) NBV stepped (-80 uV, bias-12) and the ring with it (the tt trace flattens there).
2. While the window is open NBV is tied to the bias's diode node through the start switch NS1, and
   the ring's offset moved with the divider's start (0.3 mV at ff) and the first pump pulses (0.3 mV
   more). The path was not traced; with the window closed (below) it moved 0.1 mV at ff.

A loop at 10 MHz bandwidth integrates a 0.1-0.2 % frequency offset into 10-30 ps over ten cycles
of a 150 ps step: the gap was the bench's, not a loop that differs from the model.

## Fix (benches/loop.py, benches/settle.py)

- The settling run hands the bias's slow nodes (NBV and the start window's END) with C1, C2 and the
  pump's slow nodes to the transistor run's .ic: the run starts in lock, the window closed and NBV on
  its filter capacitor (RF*CF = 0.8 ms), as in the chip microseconds after its start.
- EN rises at once (1 ps) in the transistor run: while EN is low NS1 joins the preset NBV to its
  diode node, which starts at 0 V; with EN at 1.2 ns NBV lost 22 mV and the ring ran 28 % slow
  (scratch deck at ff -40 C). With EN at 1 ps NBV moved 0.1 mV.
- The release (RSTB and the REF trigger) at 10 ns instead of 38-40 ns: the ring was within 0.01 %
  of its later offset 1 ns after the start and NB within 1 % at 3 ns (scratch run at ff).
- The probe reads the ring from 1 ns after the release to 0.3 ns before the first judged REF edge:
  the divider running, as in lock, the pump not yet acting (PFDEN rises 1.5 ns after the trigger,
  between REF's and DIV's edges).
- A preset on a node that is not in the deck is only a warning in ngspice ("IC on non-existent
  node ... ignored", met on the way): the bench now fails on it.

Scratch check (ff -40 C, the CI run's deck and presets with NBV from an operating point, release 10 ns,
2 ps): the lock voltage from the probe 0.35872 V, from each judged divider period 0.3585-0.3588 V;
model_err_pct 2.5 (Icp 9.93 uA from blocks.pump at T = 8); errors 155.1, 148.2, 134.6, 118.9, 103.4,
89.4, 77.2, 66.9, 58.1, 50.9, 44.9 ps against the model's 155.1 ... 41.9; power 0.844 mW (0.843 in CI).

## Second cause: Kvco from the chord

With the ring's offset fixed the gap was 3.3 % at tt and 11.5 % at ss (runs below), and the lock
voltage read per divider period still slid 0.1 mV (tt) and 0.35 mV (ss) as VCTRL rose under the
pump: the ring's gain at the lock point was above the Kvco fed to the model, the chord between the
two taps around the lock voltage (ring.solve). The tuning curve is convex, and the chord is the
slope at the segment's middle: 5.96 against 6.08 GHz/V at tt, 3.78 against 3.94 at ss, 8.83 against
8.37 at ff (the lock point below the middle there). The model now takes the slope of a cubic
spline through the eight taps at the lock voltage (`kvco_at`). Recomputed on the same transistor
tables: tt 3.3 -> 1.3 %, ss 11.5 -> 8.6 %, ff (scratch run) 2.5 -> 1.0 %; the bench runs with it
read 1.09 % (tt), 7.65 % (ss) and 1.32 % (ff).

What remains at ss is the loop, not the bench: the transistor pump put 2.43, 2.40 ... 0.90 fC into
C1 + C2 for errors of 154.5, 153.6 ... 55.6 ps, that is 15.5 uA a ps of error and 0.04 fC at zero
(a fit over the ten cycles), against the 15.0 uA of blocks.pump's DC operating point at tap 4 that
the model takes; and the lock voltage still moved 0.2 mV over the first five cycles. Both make the
transistor loop correct faster than the model, by up to 13 ps of a 155 ps step at edge 10.

## Bench runs

`signoff sim signoff/kilnpll.toml loop --corner C` on 8 shared cores. "main" is the tree before
this change (ss and ff: runs started for this study; tt: a run of the same tree), "fix" the preset
bias and the probe with the divider running (commit df51ff2, Kvco still the chord), "final" with the
spline's Kvco as well.

| corner | run | release | model_err_pct | start_phase_ps | lock_phase_ps | count_err | power_mw |
|---|---|---|---|---|---|---|---|
| tt | datasheet (recorded) | 28 ns | 11.45 | 249.3 | 15.71 | 0 | 0.871 |
| tt | main | 40 ns | 4.70 | 249.39 | 15.42 | 0 | 0.773 |
| tt | fix | 10 ns | 3.35 | 249.39 | 17.74 | 0 | 0.652 |
| tt | final | 10 ns | 1.09 | 249.29 | 17.98 | 0 | 0.652 |
| ss | main | 40 ns | 29.50 | 249.58 | 15.73 | 0 | 0.724 |
| ss | fix | 10 ns | 11.48 | 249.58 | 17.89 | 0 | 0.532 |
| ss | final | 10 ns | 7.65 | 249.63 | 17.93 | 0 | 0.532 |
| ff | main | 38 ns | 22.57 | 249.40 | 13.62 | 0 | 0.843 |
| ff | final | 10 ns | 1.32 | 249.46 | 17.55 | 0 | 0.844 |

lock_phase_ps rose by 2 ps because the settling run now stops once the 16 judged cycles are in
(loop-10): they are judged 8 cycles earlier on the loop's tail. power_mw fell by 0.12-0.22 mW at
tt and ss (at ff it did not move): the old transistor runs had the bias's start window open over
part of their last eight cycles, its fast leg on (bias-12: about 0.38 mA at tt with PRE high); in
lock it is closed, as now.
