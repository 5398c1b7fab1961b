# model

The phase-domain model of kilnpll, in Python (numpy, scipy, python-control, matplotlib). It takes
the block benches' measurements at one corner (the `measured` dict that the model bench fills) and
gives the rows that only the model can: cold start and relock times, bandwidth and peaking after
trim over the crossed R/C spread, and the integrated jitter.

| file | what |
|---|---|
| `loop.py` | `LoopValues`, the linear loop (bandwidth, peaking, phase margin), `phase_step_response`, `closed_loop`, the CLI |
| `discrete.py` | the discrete-time loop, edge by edge: filter, pump, PFD, ring phase, divider |
| `corner.py` | the calibration sequence, cold start, relock, `figures(measured)`, `phase_noise(measured, n)`, the trim law's constants; a CLI on a JSON file |
| `plots.py` | `plot_phase_noise(freqs, sources, path)`, `plot_step(times, transistor, model, path)` (PNG) |

## Equations

Linear loop, phase in radians at the PFD (charge-pump PLL as in Gardner, "Phaselock Techniques",
the chapter on charge-pump loops):

    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
    G(s) = Icp/(2 pi) * Z(s) * 2 pi Kvco / s / N
    H(s)/N = G / (1 + G)

`bw_mhz` is where |H/N| falls 3 dB below DC, `peaking_db` its largest value, `phase_margin_deg`
180 deg + arg G where |G| = 1. Kvco is the ring's gain at the divider's input (the fundamental).

Discrete-time loop (`discrete.Loop`). REF falls at t_k = k T; DIV falls at d_k, when the ring has
made N more cycles. A three-state PFD: the first of the two edges sets UP (REF first) or DN (DIV
first), the other resets it, and a second edge of the same input is a cycle slip. The pump gives
I_UP = Icp (1 + m/2), I_DN = Icp (1 - m/2), with both halves on for the reset pulse T_RST (55 ps), so
the loop settles at e = -m T_RST. Between edges the current is constant and the filter is solved
exactly: with q = C1 v1 + C2 v2 and u = v2 - v1,

    q(t) = q + I t,   u(t) = u_inf + (u - u_inf) exp(-t / tau2),
    u_inf = I R C1 / (C1 + C2),   tau2 = R C1 C2 / (C1 + C2),
    v1 = (q - C2 u) / (C1 + C2),  v2 = (q + C1 u) / (C1 + C2)

and the ring's phase is the integral of f(VCTRL(t)) (six-point Gauss-Legendre over each interval);
DIV's edge time solves phase = N by safeguarded Newton. f(VCTRL) is linear about the lock point for
the step response, and for lock and relock the chosen band's piecewise-linear map through the eight
taps, its end segments extended, VCTRL held within 0..VDD. BOOST multiplies Icp by the measured
boost gain and GEAR halves R, from release until LOCKWIN (last UP/DN difference under 60 ps) has
held 8 cycles, 256 at most. The phase error is e_k = d_k - t_k, positive when DIV lags.

Calibration (`corner.calibrate`, the logic's sequence in rtl/README.md): the band map is 1/f = a_k + b_k
band at each tap k, fitted over the measured bands and passing through them; the search keeps a
bank bit when DIV counts fewer than W in a W-cycle window at tap 3 (floor(f W / (fref N)) < W,
windows 32/32/32/64/64), so it ends on the fastest band whose tap 3 is below N fref; the gain
counts are floor(f(tap) * 128 ns) at taps 3 and 7, where the loop locks (the search leaves the
target at or above tap 3), dc their difference; the trim law is

    B + T = round(K N / dc),  T clipped to 0..31, saturation flagged,
    K = G0 * (4/7) 0.4 VDD * 128 ns / Iu_nominal = 157  (G0 = Icp Kvco / N = 23 mA MHz/V, Iu_nominal 3 uA)

(`TRIM_K`, `GAIN_TAPS`, `ICP_UNIT_NOMINAL`, `ICP_BASE` at the top of `corner.py`, the one place; a
measured B other than `ICP_BASE` is refused), and the lock tap is round(3 + 4 ln(32 N / c3) /
ln(c7 / c3)), clipped to 0..7 (in ln f over taps 3..7: doc/notes/model-02, model-03 and model-04
show what the straight line and the 0..7 span cost).

Cold start = 1 (the ENABLE write's edge) + 20 (bias, ring) + preset from 0 V + 234 (search windows, +2
each) + 2 x (preset + 32) (gain) + 25 (the RTL's read, checks, lock tap and trim) + preset (lock tap) +
the release, as the RTL counts them (rtl/README.md); a preset lasts max(20, ceil(settle / T_REF)) cycles with
the measured settling times. Relock = 1 (the RATIO write's edge) + preset (tap to tap) + the release, from the target ratio's
table entry after a one-step change up or down (the preset puts both filter nodes on the tap, so
the step's direction changes only the target). The release runs from the lock tap's voltage with
start phases of -1/2, -1/4, 0, +1/4, +1/2 ring periods (the chip's divider starts N - 9 ring periods
ahead of REF's edge, outside these but at N = 9: rtl/README.md, Sequence); lock is at the later of the
logic's lock (the DIV count of the last two 32-cycle windows is 32, sampled half a cycle before REF
falls, and LOCKWIN has held 16 cycles counted from the end of BOOST and GEAR, as the RTL counts them:
the gear kick is over before lock) and the first cycle after which |e| <= 30 ps for the rest of the run
(1024 cycles at most, and 128 cycles past lock). Each figure is the worst over N = 8..12, the four
crossed pairs and the start phases. Crossed pairs (kr', kc') in {0.8, 1.2}^2: R x kr'/kr, C1 and C2 x
kc'/kc, Iu x kr/kr' (Iu = V/R); the ring's map and the trim code stay as measured and computed at the
corner.

Noise (`phase_noise`, N = 12 at the corner's own R and C, Icp from the trim law, Kvco at the lock
point): with E = 1/(1 + G), T = G/(1 + G) and S one-sided (rad^2/Hz), the ring's phase doubling at
the output (x4):

    ring sources     S_out = 4 |E|^2 S_ring
    pump             S_out = 4 |2 pi N T / Icp|^2 S_i
    reference floor  S_out = 4 N^2 |T|^2 2 10^(L_ref/10)
    filter R         S_out = 4 |E|^2 4kTR |C1 / (C1 + C2 + j w R C1 C2)|^2 (2 pi Kvco / w)^2
    doubler, buffer  S_out as measured at the output

L(f) = S_out / 2, and jitter_ps = sqrt(2 * integral of L df, 10 kHz..100 MHz) / (2 pi f_out), L
integrated as a power law between grid points. It is an estimate from simulated sensitivities and
device noise; `figures` prints a note saying so, with the measured dict's noise notes (which parts
rest on BSIM-CMG's default flicker parameters).

## Use

    python3 -m model.loop --icp 24e-6 --r 8e3 --c1 40e-12 --c2 1e-12 --kvco 4.5e9 --n 12
    python3 -m model.corner tests/cases/model_measured_tt.json

`tests/cases/model_measured_tt.json` is a hand-made synthetic case shaped like the first cut at tt
(not a measurement). On it (model, synthetic tt, 5 start phases, `python3 -m model.corner` as above): cold start
2.59 us, relock 0.98 us, bandwidth 8.6-9.7 MHz, peaking 0.79 dB, jitter 2.01 ps, trim 16-17 (no ratio
saturates with the present pump's code range; the first cut's pump saturated at T = 0 for every N,
doc/notes/model-01-first-cut-trim-saturates.md). The run
takes about 20 s of CPU. Tests: `tests/test_model_loop.py`, `tests/test_model_corner.py`.
