# bias: the reference stayed on with EN low

Run: the reference alone (scratch deck `ref`, transistors, tt/ss/ff) in its first form, where the
start-up resistor RST from EN to G was also the only way to stop it.

Symptom: with EN low the supply still drew 6.0 uA at tt and 4.6 uA at ss (off at ff, by chance of
the operating point); NB read 9-11 mV only because of its pull-down.

Cause: the Vgs/R loop has a running state and a dead one. RST to EN = 0 pulls G down with about
0.1 uA, while NP2 pushes Iu = 1.5 uA into G, so a loop that runs (or that .op finds running) keeps
running.

Fix: NPEN (pmos_lvt, 1 fin, gate EN) pulls PG to VDD while EN is low, so every mirror leg is off and
RST then holds G at 0. With EN low the cell draws 4.6 nA at tt, 0.15 uA at ss, 0.5 nA at ff (deck
`tr`, bias-01-measured.md).
