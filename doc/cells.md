# Leaf cells: how they are drawn, and what each port means

The eleven leaf cells are xschem schematics in `cells/`, one block a file, with devices only. The levels
above them (`spice/vco.spice`, `spice/kilnpll.spice`) are hand-written SPICE. `make netlists` turns
each `cells/NAME.sch` into `build/cells/NAME.spice` with `xschem -n -s -q -x` and the project's
`xschemrc`; those built netlists are what every bench and `signoff` simulate.

## Drawing rules

The schematics are the sources. Several were first laid out by throwaway placement scripts (devices
in a grid, a label on every pin); they are edited as schematics, in xschem or as text, and nothing in
the project regenerates them.

- Transistors are the project's symbols `cells/nfet.sym` and `cells/pfet.sym`: attributes `model`
  (nmos_lvt, pmos_lvt, nmos_rvt, pmos_rvt, nmos_slvt, pmos_slvt), `l` (20n minimum) and `nfin`.
  Instance names start with N (BSIM-CMG through OSDI). Netlist order is d g s b.
- Pin positions, symbol placed at (x, y) unrotated: nfet d (x+20, y-30), g (x-20, y), s (x+20,
  y+30), b (x+20, y); pfet s (x+20, y-30), g (x-20, y), d (x+20, y+30), b (x+20, y). Resistors and
  capacitors are xschem's `devices/res.sym` and `devices/capa.sym` (pins at (x, y-30) and (x, y+30)).
- Nets are joined by `devices/lab_pin.sym` labels placed on the pins; ports are
  `devices/ipin.sym` / `devices/opin.sym`, placed in the order of the port list below, which is
  the order of the built `.subckt` line.
- Every R and C is ideal and scaled: `value="\{1.25k*kr\}"`, `value="\{75p*kc\}"`.
- Every net of the cell other than VDD and VSS carries a `\{cw\}` capacitor to VSS inside the cell
  (the wire load; the corners set cw = 0.15 fF, the `_w2` rows 0.3 fF).
- Each device has a short text beside it giving the reason for its size.
- Frequency rises with BAND: a set BAND bit removes its capacitor (BAND = 31 is the fastest band).

## Supplies, levels and polarities

VDD is 0.7 V (0.665 to 0.735 V over the corners); all logic is full-swing CMOS. VCTRL higher makes
the ring faster. UP raises VCTRL and DN lowers it. The PFD acts on falling edges: REF falling
before DIV falling gives UP (the divided clock lags). VPRE taps: k = SEL = 0..7 gives
(0.30 + 0.40*k/7)*VDD; tap 0 is V_lo, tap 7 V_hi, tap 3 the search tap, tap 4 the centre.

Bias currents are passed as gate voltages of NMOS diodes. The unit device for both NB and NBV is
`nmos_lvt l=80n nfin=2` carrying Iu = 1.5 uA at typical; a consumer mirrors k units with k copies
of that device (or nfin = 2k) at the same length.

## Ports

| cell | ports, in order | notes |
|---|---|---|
| bias | VDD VSS EN PRE SEL0 SEL1 SEL2 NB NBV VPRE | EN high starts it; VPRE driven only while PRE is high; NBV filtered (80 Meg, 10 pF): gates only, no DC load |
| pfd | VDD VSS REF DIV EN UP UPB DN DNB LOCKWIN | EN low holds UP = DN = 0 |
| cp | VDD VSS UP UPB DN DNB NB T0 T1 T2 T3 T4 BOOST OUT | Icp = 2 Iu (2+T): B = 2, a code step of 2 Iu (3 uA at tt); x4 with BOOST |
| lpf | VDD VSS VCTRL VPRE PRE GEAR | R 2.5k in series with C1 75p, C2 1.25p across; GEAR shorts half of R; PRE ties VPRE to VCTRL and to the R-C1 node |
| vco_stage | VDD VSS INP INN OUTP OUTN VN VP B0 B1 B2 B3 B4 | four per ring, the fourth crossed |
| vco_v2i | VDD VSS VCTRL NBV VN VP | starve biases for the four stages |
| tapbuf | VDD VSS IN OUT | one on each of the 8 ring nodes |
| dbl | VDD VSS IP IN QP QN OUT | XOR edge combiner, 2 x f_vco |
| outbuf | VDD VSS IN OUT | drives the clock spine ({cspine}, the bench's) |
| div | VDD VSS CK P0 P1 P2 RSTB OUT | N = 8 + 4*P2 + 2*P1 + P0; RSTB low aligns the divider |
| gcnt | VDD VSS CK RSTB GATE C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 | gain counter on the divider's CK: C counts CK while GATE is high, holds while GATE is low; RSTB low clears C[9:0] |

Levels above:

- `vco`: VDD VSS VCTRL NBV B0 B1 B2 B3 B4 IP IN QP QN CK. Four vco_stage (stage 4 crossed), one
  vco_v2i, eight tapbufs; I = stage 1, Q = stage 3, CK from stage 2, dummies on the rest.
- `kilnpll`: VDD VSS REF CLKOUT DIV EN PFDEN PRE GEAR BOOST SEL0 SEL1 SEL2 B0 B1 B2 B3 B4 T0 T1 T2
  T3 T4 P0 P1 P2 RSTB GATE C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 LOCKWIN. EN goes to bias, PFDEN to the
  PFD's EN. The spine load on CLKOUT is the bench's.
