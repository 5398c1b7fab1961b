# bias: PE sagged under the tail bias current

Run: the whole cell, scratch deck `acc` (.op at every tap, tt/ss/ff), first assembly.

Symptom: VPRE - tap went from -1.4 mV (buffer alone) to -3.0..-7.2 mV at ss.

Cause: RTD, which feeds the tail diode, hung on PE, and PE is PRE through the 100k gate resistor RPE.
The diode's 1.5-2 uA dropped 0.12 V across RPE: PE sat at 0.54 V on a 0.665 V supply, which weakened
NSW, moved the output stage's trip and cut the tail current.

Fix: RTD from PRE itself, and NTBP (1 fin, gate ENB) pulls TB low while EN is low, so that EN low
still turns the buffer off. PE now carries only gates. Result: -1.41..+0.65 mV at ss.
