# cp: the replica amplifier could not follow OUT at the top of the range

Run: scratch deck `cpdc` (.op, UP held on in one pump and DN in another, OUT from a source at taps
0..7), tt, ss, ff.

Symptom: with a five-transistor OTA (NMOS pair, PMOS mirror) driving NG, R stayed at 0.427 V with
OUT at 0.466 V (ss) and UP - DN reached -5.3 %; at tt -1.4 % at 0.49 V.

Cause: NG, the DN mirror's gate, sits near 0.3-0.35 V, but the OTA's output cannot go below its
tail node, which follows the input common mode (OUT - Vgs of the pair): above OUT ~ 0.43 V the output
device left saturation. Raising NG with rvt DN devices fixed the top (0.9 % at ss) but left no room
for BOOST (NG near the rail, DN 12 % short at tt and 28 % at ss).

Fix: a current-mirror OTA (9 transistors): the pair's drains go to PMOS diodes and their currents
are mirrored into NG (one side through an NMOS mirror), so NG can sit anywhere from ~0.1 to ~0.6 V
whatever OUT is, and the slvt pair's tail still conducts at OUT = 0.21 V.
