# kilnpll: `make` builds the netlists and runs the typical benches into doc/datasheet.md;
# `make test` is CI: everything from source, pytest, then the whole sign-off.
SHELL := /bin/bash
PYTHON ?= python3
CELLS := bias pfd cp lpf vco_stage vco_v2i tapbuf dbl outbuf div gcnt
SCH := $(wildcard $(addprefix cells/,$(addsuffix .sch,$(CELLS))))
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCH))

.PHONY: all netlists test pytest signoff clean loop-full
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
