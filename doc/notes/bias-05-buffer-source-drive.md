# bias: too little source current at the top tap

Run: scratch deck `bufdrv` (buffer alone, VPRE held 30 mV below the tap, .op, ss at 125 C).

Symptom: with an slvt input pair and NPO of 64 lvt fins, the buffer sourced only 187 uA at
0.7*VDD (ss), against 1 mA at 0.3*VDD.

Cause: B, which drives NPO's gate, cannot go below the pair's tail node. With slvt inputs at a low
current density the tail node sits 0.17 V under the input, 0.30 V at tap 7 on ss, which leaves NPO
only 0.37 V of Vsg.

Fix: an lvt input pair (l=40n, 8 fins): its larger Vgs puts the tail node 50-60 mV lower at tap 7 (the pair's
tail goes into triode at tap 0, which the offset figures of bias-01-measured.md include), and NPO at
128 rvt fins. Source at 0.7*VDD - 30 mV on ss: 500 uA (deck `drv`).
