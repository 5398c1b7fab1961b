# kilnpll: `make` builds the netlists and runs the typical benches into doc/datasheet.md;
# `make test` is CI: everything from source, pytest, then the whole sign-off.
SHELL := /bin/bash
PYTHON ?= python3
CELLS := bias pfd cp lpf vco_stage vco_v2i tapbuf dbl outbuf div gcnt
SCH := $(wildcard $(addprefix cells/,$(addsuffix .sch,$(CELLS))))
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCH))

.PHONY: all netlists test pytest signoff clean loop-full crossings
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

# Crossed corners (issue 7), outside CI: each block's shortest bench once at ss -40 C and once at
# ff 125 C, both at 0.665 V, with the passives crossed against the transistors (kr = kc = 0.8 at ss,
# 1.2 at ff) and the plain wire loads: pfdcp for pfd, cp, lpf and bias; osc for vco_stage, vco_v2i,
# tapbuf, dbl, outbuf, div and gcnt; the model bench for the loop. One folder a run,
# build/crossings-BENCH-CORNER, its printout beside it (.log); one run at a time (pfdcp runs two
# ngspice itself). Every run goes; the target fails at the end if any run or row did. Results and
# failures: doc/notes/crossings-01-ss-cold-ff-hot.md.
CROSS_ss := --corner ss --at temp=-40 --at vdd=0.665 --at kr=0.8 --at kc=0.8
CROSS_ff := --corner ff --at temp=125 --at vdd=0.665 --at kr=1.2 --at kc=1.2
CROSS_WIRES := --at cw=1.5e-16 --at cspine=5e-14
CROSSINGS := $(foreach b,pfdcp osc model,$(foreach c,ss ff,build/crossings-$(b)-$(c)))
.PHONY: $(CROSSINGS)
$(CROSSINGS): build/crossings-%: netlists
	set -o pipefail; signoff sim signoff/kilnpll.toml $(word 1,$(subst -, ,$*)) $(CROSS_$(word 2,$(subst -, ,$*))) \
	  $(CROSS_WIRES) -j 1 --out $@ 2>&1 | tee $@.log

crossings: netlists
	@failed=; for run in $(CROSSINGS:build/crossings-%=%); do \
	  $(MAKE) --no-print-directory build/crossings-$$run || failed="$$failed $$run"; done; \
	if [ -n "$$failed" ]; then echo "crossings with a failed run or row:$$failed"; exit 1; fi
