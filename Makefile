# kilnpll: `make` builds the netlists and runs the typical benches into doc/datasheet.md;
# `make test` is CI: everything from source, pytest, then the whole sign-off.
SHELL := /bin/bash
PYTHON ?= python3
CELLS := bias pfd cp lpf vco_stage vco_v2i tapbuf dbl outbuf div gcnt
SCH := $(wildcard $(addprefix cells/,$(addsuffix .sch,$(CELLS))))
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCH))

.PHONY: all netlists test pytest signoff clean loop-full oscmm-100 oscmm-100-4g oscmm-100-5g oscmm-100-6g
all: netlists
	$(PYTHON) doc/datasheet.py

netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch cells/nfet.sym cells/pfet.sym xschemrc
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc -o build/cells -N $*.spice $< >build/cells/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/cells/$*.xschem.log)"; exit 1; }

pytest: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/kilnpll.toml

test: netlists pytest signoff

clean:
	rm -rf build

# The whole loop on transistors (gain counter in) for 40 reference cycles at one corner (~45 CPU
# minutes at tt): the loop bench's --full flag (LOOP_FULL=1 through signoff's environment), at one
# corner. Its results are recorded in doc/notes/ when it is run. CORNER=tt|ss|ff.
CORNER ?= tt
loop-full: netlists
	LOOP_FULL=1 signoff sim signoff/kilnpll.toml loop --corner $(CORNER) --out build/loop-full-$(CORNER)

# The mismatch bench with 100 seeds at 4, 5 and 6 GHz out (ring 2.0, 2.5, 3.0 GHz) at tt, 25 C, plain
# wires: benches/oscmm.py through signoff's environment with OSCMM_SEEDS and OSCMM_TARGETS, one run a
# frequency (`make -k -j2 oscmm-100` runs two at a time, and each frequency even where another misses the
# row: signoff sim exits 1 then). Outside CI; its results are recorded in doc/notes/.
OSCMM_POINT := --corner tt --at cw=1.5e-16 --at cspine=5e-14
oscmm-100: oscmm-100-4g oscmm-100-5g oscmm-100-6g
oscmm-100-4g: netlists
	OSCMM_SEEDS=100 OSCMM_TARGETS=2.0e9 signoff sim signoff/kilnpll.toml oscmm $(OSCMM_POINT) --out build/oscmm-100-4g
oscmm-100-5g: netlists
	OSCMM_SEEDS=100 OSCMM_TARGETS=2.5e9 signoff sim signoff/kilnpll.toml oscmm $(OSCMM_POINT) --out build/oscmm-100-5g
oscmm-100-6g: netlists
	OSCMM_SEEDS=100 OSCMM_TARGETS=3.0e9 signoff sim signoff/kilnpll.toml oscmm $(OSCMM_POINT) --out build/oscmm-100-6g
