# vco: with BAND 31 at 4.0 GHz (tt), ss with doubled wires has no margin at 3.0 GHz

**Design.** Fixed load 7 fF per side; BAND 31 at the centre tap 4.15 GHz, BAND 0 1.49 GHz (tt).

**Failure.** Scratch runs, BAND 31, taps 0..7, transistor level: ss 125 C reached 3.36 GHz at V_hi,
and ss 125 C with cw = 0.3 fF reached 3.16 GHz. Band 30 lies one step (~6 %) lower, so at V_hi it
would sit at ~3.0 GHz: 3.0 GHz would need the top band, with no margin. At band 31, V_hi, the ring
runs 33 % slower at ss_w2 than at tt. That is more than the -20 % of the devices alone: kc = 1.2
enlarges the ideal capacitors, and the NBV unit current falls as 1/kr.

**Fix.** The plan was moved up: BAND 31 at ~4.37 GHz at the centre tap (tt), BAND 0 kept at 1.41 GHz.
The fixed load was cut, and the bank was scaled for the ratio of 3.1. In the final sweeps ss_w2
reaches 3.0 GHz inside band 30 at V_hi (vco-01-measured.md).
