# kilnpll: `make` builds the netlists and runs the typical benches into doc/datasheet.md;
# `make test` is CI: everything from source, pytest, then the whole sign-off.
SHELL := /bin/bash
PYTHON ?= python3
CELLS := bias pfd cp lpf vco_stage vco_v2i tapbuf dbl outbuf div gcnt
SCH := $(wildcard $(addprefix cells/,$(addsuffix .sch,$(CELLS))))
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCH))

.PHONY: all netlists test pytest signoff clean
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
