# kilnpll

kilnpll is a 4.0-6.0 GHz integer-N core-clock PLL for a many-core accelerator, on ASAP7 (predictive
7 nm FinFET, BSIM-CMG models), 0.7 V +-5 %, -40..125 C, from a 250 MHz reference. The loop runs at
the fundamental: a four-stage pseudo-differential current-starved ring with a 5-bit capacitor bank
runs at f_vco = N x 250 MHz = 2.0-3.0 GHz (N = 8..12), a TSPC divider counts that fundamental, and
an XOR of the ring's quadrature phases doubles it to the output, 4.0-6.0 GHz. It is a pre-layout
design: the analog blocks are transistor schematics simulated in ngspice with ideal, corner-scaled
resistors and capacitors and estimated wire loads.

```
 REF 250 MHz                                                                CLKOUT 4-6 GHz
   |  +-----+ UP,UPB +-----+ OUT  +-----+ VCTRL +-----------------+ IP..QN +-----+   +--------+ 50 fF
   +->| pfd |------->| cp  |----->| lpf |------>| vco: 4 x stage  |------->| dbl |-->| outbuf |-> spine
   +->|(FE) | DN,DNB |     |<-NB  |     |<-VPRE | + v2i, 5-b bank |        +-----+   +--------+
   |  +-----+        +-----+      +-----+       +-----------------+
   |   EN ^  LOCKWIN  T[4:0],BOOST  PRE,GEAR        BAND[4:0] ^   | CK (fundamental, tap buffer)
   |  +----------------------------------------------------------+---------------------------+
   |  | logic (not built yet): registers, sequencer, band search, gain trim, band table, lock  |
   |  +---------------------------------------------------------------+------------------------+
   |     bias: Iref = V/R, NB/NBV mirrors, 8-tap VPRE divider (SEL[2:0]), buffered | P[2:0] RSTB GATE
   |                                                                            v       ^ C[9:0]
   +---------------------------------- DIV <-------------- div: TSPC 3 x (/2,/3), N = 8 + P; gain counter
```

## Results

Each figure names its run. "tt" is 7nm_TT, 0.70 V, 25 C, kr = kc = 1, 0.15 fF a net, 50 fF spine.

| figure | tt | limit | run |
|---|---|---|---|
| output, band 0 tap 0 to band 31 tap 7 | 2.22 to 10.02 GHz | reaches 4.0 and 6.0 | osc, tt, transistors |
| least overlap of neighbouring bands, in band steps | 454 % | >= 25 % | osc, tt, transistors |
| search margin: tap 7 of a band over tap 3 of the next, less 2.6 % | 12.4 % | >= 0 (own row) | osc, tt, transistors |
| divider, N = 8..12 at the slowest and the fastest point | all right | 0 wrong | osc, tt, transistors |
| gain counter, two gated counts after RSTB | off by 0 | <= 1 (own row) | osc, tt, transistors |
| **lock**: largest phase error, last 16 of 40 reference cycles, N = 12 | **4.97 ps** | <= 30 ps | loop, tt, whole loop on transistors |
| phase error at release | 252.6 ps | >= 150 ps | loop, tt, whole loop on transistors |
| reference cycles without 24 output edges | 0 | 0 | loop, tt, whole loop on transistors |
| supply power, locked at 6 GHz | 0.70 mW | <= 12 mW | loop, tt, whole loop on transistors |
| wall time of the loop run | 44 min | 30 min a corner (plan) | loop, tt, 11 runs sharing 8 cores |

These are the figures of `make` (doc/datasheet.md, which also lists every band). The phase error
stays within 30 ps from reference cycle 13 on, 52 ns after release. The bench chose band 25 by a
binary search at tap 3, measured the ring's Kvco there (4.68 GHz/V), set the trim (T = 0) and
preset VCTRL to 0.3494 V. The other corners (osc at ss and ff, -40 and 125 C, and with doubled
wires; loop at ss and ff) run in `signoff run`, whose report names each row met or not.

The typical lock: the whole loop on transistors at tt, N = 12, starting 250 ps behind REF
(`benches/loop.py`; plot from `make`):

![lock](doc/plots/lock_tt.png)

Rows not met, and parts of the specification not built yet, are listed in `signoff/pending`, which
CI prints.

## Use

Two commands:

- `make` builds the leaf netlists from the schematics and runs the typical-corner benches into
  `doc/datasheet.md` and `doc/plots/`.
- `make test` is CI: it builds everything from source, runs pytest, then
  `signoff run signoff/kilnpll.toml`, whole (`.ci/run` installs what it uses and calls it).

The project needs these tools on the machine: ngspice 45 with the ASAP7 BSIM-CMG OSDI model, xschem,
Python 3 with numpy, scipy, control, matplotlib and pytest, and **signoff**, the sign-off command
that judges the benches' figures against the locked limits in `signoff/kilnpll.limits.toml`. The last
line of `signoff run` is its verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list, which is not a sign-off.

## Layout

| folder | what |
|---|---|
| `cells/` | the ten leaf cells as xschem schematics, and the FinFET symbols (`doc/cells.md`: drawing rules and ports) |
| `spice/` | `vco.spice` and `kilnpll.spice`, hand-written above the leaves; `behavioural.spice`, the B-source views |
| `benches/` | `osc.py` (oscillator-doubler-divider), `loop.py` (the whole loop), and the measurement code they share |
| `signoff/` | `kilnpll.toml`, the locked limits' copy, and `pending` |
| `tests/` | pytest of the measurement code and of the netlists; `cases/`, `fixtures/`, `faults/` |
| `doc/` | datasheet, port note, review table, CI time, design notes (`doc/notes/`), plots |
| `model/`, `rtl/`, `tb/`, `flow/` | the phase-domain model, the logic, its benches and flow: not built yet (see `signoff/pending`) |
