# bias: systematic offset of the buffer, A against B

Run: scratch deck `bufdc` (buffer with the lpf load, .op at every tap, tt/ss/ff), after the tail fix
of bias-03-buffer-tail.md.

Symptom: VPRE sat below the tap by 0.9-3.7 mV at tt and 2-9 mV at ss, worst at tap 7.

Cause: the first stage is a mirror-loaded pair, whose output B equals the diode node A only at zero
offset. B sits where the push-pull output stage trips (0.36-0.38 V with an lvt l=20n NNO), A sat at
0.42-0.46 V; the difference over the first stage's gain of 30-50 is the offset. At tap 7 the input
pair also ran short of drain voltage.

Fix: NNO rvt l=40n raises the trip to about 0.40 V, and the load NL1/NL2 at 4 fins l=80n brings A
down to it. Result: -1.41..+0.65 mV over all taps at seven corner-temperature points (deck `acc`).
