# dbl/outbuf: spine edges too slow at ss with the first-cut buffer

**Symptom.** First cut of `outbuf`: two lvt inverters, 8 + 8 fins then 32 + 32 fins. Scratch deck
(transistors: stand-in taps, dbl, outbuf, 50 fF spine), ss, 0.665 V, 125 C, ring 3.0 GHz (6 GHz out):
spine 20-80 % edges 37.5 ps rising and 28.4 ps falling, against a 25 ps limit, and the spine peaked at
0.624 V of 0.665 V. At tt the rising edge was 24.7 ps, already at the limit.

**Cause.** The spine driver was too small for 50 fF at ss and 125 C, and it was balanced in fins
although the PMOS is the weaker device there, so the rising edge was the slow one. Its input (fanout
~8 from the first inverter) was slow as well.

**Fix.** Driver 72 + 54 fins (PMOS:NMOS 4:3, which makes the two edges equal within 1 ps at every
corner with 50 fF), first inverter 7 + 5 fins. Same four devices. At ss 125 C the spine edges are now 21.1 /
20.3 ps at 50 fF; see `dbl-01-measured.md`.
