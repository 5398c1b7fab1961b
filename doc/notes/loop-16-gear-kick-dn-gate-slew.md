# Loop 16: the gear kick's excess is the pump's DN gate slewing after BOOST falls

Case (signoff/pending `gear-kick`): when BOOST and GEAR end, the settling run's phase error grows about
twice as much as the model's (first cut, R 10k, C1 25p: -63 to -101 ps against -47 to -74 at tt).

## Runs

The loop bench's settling run at tt (integ-loop-tt: the 4x pump of cp-07, R 2.5k, C1 75p, C2 1.25p,
T = 11 at K 157, lock tap 3 at -0.97 %), its table read after the run (scratch scripts, not committed):
the charge into C1 + C2 over each REF cycle, q = C1 v(X) + C2 v(VCTRL) from half a cycle before each
REF edge to half a cycle after the next, against the cycle's phase error; and the model's discrete
loop (model.discrete) from the same start (250 ps, both capacitors at tap 3's 0.3309 V, the bench's
ring taps, Icp 42.8 uA, BOOST x4.07, R/2 with GEAR).

| cycle after release | bench error | charge | charge / error | model error |
|---|---|---|---|---|
| 12 (BOOST, GEAR) | 42.6 ps | 7.39 fC | 173 uA | 46.2 ps |
| 14 (BOOST just ended) | 32.2 ps | -2.94 fC | -91 uA | 41.8 ps |
| 15 | 53.1 ps | -1.23 fC | -23 uA | 39.8 ps |
| 16 | 76.0 ps | 0.58 fC | 8 uA | 38.0 ps |
| 18 | 102.7 ps | 2.77 fC | 27 uA | 50.1 ps |
| 20 | 108.3 ps (peak) | 3.71 fC | 34 uA | 57.2 ps |
| 24 | 93.2 ps | 3.90 fC | 42 uA | 61.6 ps (peak) |
| 30 | 68.2 ps | 2.91 fC | 43 uA | 58.0 ps |

Unboosted the pump gives 42-44 uA a cycle for each second of error, as the model's Icp. For eight
cycles after BOOST falls it gives far less, at first a net DN charge: about 18 fC short in all, so the
error climbs 76 ps against the model's 24. The pump's slow nodes, saved in the same run:

| after BOOST falls | PB (UP gate) | NG (DN gate) | VREP (off twins) |
|---|---|---|---|
| -4 ns | 0.354 V | 0.316 V | 0.354 V |
| 1 ns | 0.418 | 0.313 | 0.269 |
| 4 ns | 0.447 | 0.301 | 0.025 |
| 16 ns | 0.449 | 0.271 | 0.029 |
| 32 ns | 0.449 | 0.251 | 0.056 |
| 48 ns | 0.449 | 0.243 (settled) | 0.122 |
| 96 ns | 0.449 | 0.243 | 0.233 |

## Cause

PB, the diode's node, settles in 4 ns when the diode takes back its 392 fins. NG, the DN mirrors' gate,
is set by the replica amplifier, whose tail is a copy of Icp/16 and so falls with BOOST: it slews NG
down by 73 mV over about 40 ns (cp-07 measured the same replica loop at 37 ns after BOOST down at tt,
54 ns at ss). Until then DN sinks up to 4x its current against UP's settled one. VREP, where the off
twins meet, is pulled to 25 mV and takes about 100 ns to return to VCTRL, so each turn-on moves charge
too. GEAR's switch moves its channel charge once, at the edge (by estimate at most about 2 fC for
each of its two 96-fin devices, of opposite signs), against 18 fC spread over eight cycles; it was
not run apart.

## Fix

Not made. The excess delays lock by a few cycles at tt (the run settled 142 cycles after release, under
the model's relock) and gates no row. The ways out are in the pump: an amplifier tail that stays at
its boosted current for about 40 ns after BOOST falls, or a smaller NG capacitance with the replica
loop's stability checked; or in the model, a measured BOOST-down charge. `gear-kick` stays on
signoff/pending with the cause named.

## At ss (after vco_v2i's rvt input)

The loop bench at ss 125 C (run integ4-loop-ss, K 164's law at the time, T = 15, lock tap 4 at +3.32 %):
BOOST fell at cycle 48 with the error at -82 ps; the error crossed zero at cycle 50 and then, with a net
DN charge of 3.3-4.2 fC a cycle at errors of -2 to -60 ps, grew to -112 ps at cycle 80 and decayed on
the R*C1 tail (about 280 ns at kr = kc = 1.2) until the run stopped at cycle 267 (its last 16 errors
within 1.40 ps, lock_phase 13.2 ps, the tail's end by extrapolation near -5 ps). The model's relock at
ss is 0.656 us (model-05); the settling run's error stayed within 30 ps (the model's lock criterion)
from between cycles 171 and 180 on (the bench prints every tenth cycle there), so from the same start the
transistors' relock at ss would be near 1 + 20 + 180 cycles, 0.8 us, inside the 1.0 us row: the model
does not carry this excess, and `gear-kick` stays open.
