# model bench: stopped at ss with doubled wires, where the search ends on band 31

**Case.** `signoff sim signoff/kilnpll.toml model --corner ss`, the run with wires and spine doubled
(ss, 0.665 V, 125 C, kr = kc = 1.2, cw = 0.3 fF, spine 100 fF).

**Failure.** The bench exited 1: "3.000 GHz is outside bands 0..31 at tap 3". Band 31 at the search
tap measured 2.904 GHz (search run), so the chip's search ends on band 31 still slow. After that fix
it exited 1 again at its last print: the ring's flicker part at 1 MHz was 0 and its dBc figure had
no value.

**Cause.** `kvco.pick_band` treated a target above the top band as a measurement error; it is a
measured outcome: the chip flags cal_fail (architecture.md, Logic) and the model must see it. The
flicker part is (mean Gamma sqrt(S(f)))^2 less the same at the white level, clipped at 0; at this
corner the DC share of the noise at 1 MHz is under the white level's, so the part is 0 there.

**Fix.** The pick is band 31 (or band 0 below every band), flagged: `search_rail_3g = 1`, and bands
30 and 31 are measured at taps 0..7 as any other pick. Where a target lies outside the picked band's
taps, `lock_outside_taps_*` = 1 and the end tap's VCTRL and slope stand in for the ISF and FM runs.
A zero source at 1 MHz is printed as a comment, not as a figure. tests/test_blocks.py holds both
rails of the search and both ends of the taps.

**Seen, left to the ring's owner.** ss with doubled wires: band 31 reaches 3.0 GHz only above tap 3
(the lock VCTRL for 3.0 GHz in band 31 is 0.346 V, between taps 3 and 4), so the search fails there
at ratio 12.
