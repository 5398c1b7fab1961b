# kilnpll: `make` builds the netlists and runs the datasheet's benches into doc/datasheet.md;
# `make test` is CI: everything from source, pytest, then the whole sign-off.
SHELL := /bin/bash
PYTHON ?= python3
CELLS := bias pfd cp lpf vco_stage vco_v2i tapbuf dbl outbuf div gcnt
SCH := $(wildcard $(addprefix cells/,$(addsuffix .sch,$(CELLS))))
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCH))

.PHONY: all netlists test pytest signoff clean loop-full rtl-lint oscmm-100 oscmm-100-4g oscmm-100-5g oscmm-100-6g crossings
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

# The logic (rtl/): read by Icarus 13, Verilator and Yosys's read_slang (synth, no latch); any
# warning or error fails (Yosys's own `Warning:` lines; ABC's note that a network it maps is
# combinational is how synth always calls it). Prints the generic cell count of kilnpll_ctrl and
# leaves the generic netlist in build/rtl/kilnpll_ctrl_syn.v (tests/test_rtl.py simulates it).
RTL := $(sort $(wildcard rtl/*.sv))
rtl-lint:
	@mkdir -p build/rtl
	@test -n "$(RTL)" || { echo "rtl-lint: no rtl/*.sv"; exit 1; }
	@rc=0; iverilog -g2012 -Wall -o build/rtl/kilnpll_ctrl.vvp $(RTL) >build/rtl/iverilog.log 2>&1 || rc=$$?; \
	  cat build/rtl/iverilog.log; \
	  if [ $$rc -ne 0 ] || [ -s build/rtl/iverilog.log ]; then echo "rtl-lint: Icarus failed or warned"; exit 1; fi
	@rc=0; verilator --lint-only -Wall --top-module kilnpll_ctrl $(RTL) >build/rtl/verilator.log 2>&1 || rc=$$?; \
	  if [ $$rc -ne 0 ] || grep -q '^%' build/rtl/verilator.log; then cat build/rtl/verilator.log; echo "rtl-lint: Verilator failed or warned"; exit 1; fi
	@rc=0; yosys -q -l build/rtl/yosys.log -p 'read_slang --top kilnpll_ctrl $(RTL); synth -top kilnpll_ctrl; check -assert; select -assert-none t:$$_DLATCH* t:$$dlatch* t:$$_SR* t:$$sr*; tee -q -o build/rtl/yosys_stat.txt stat; write_verilog -noattr build/rtl/kilnpll_ctrl_syn.v' >/dev/null 2>&1 || rc=$$?; \
	  if [ $$rc -ne 0 ] || grep -q -e '^Warning:' -e '^ERROR:' -e 'Latch inferred' build/rtl/yosys.log; then grep -e '^Warning:' -e '^ERROR:' -e 'Latch inferred' build/rtl/yosys.log; echo "rtl-lint: Yosys failed or warned (log build/rtl/yosys.log)"; exit 1; fi
	@cells=$$(awk '$$2 == "cells" {n = $$1} END {print n}' build/rtl/yosys_stat.txt); \
	  test -n "$$cells" || { echo "rtl-lint: no cell count in build/rtl/yosys_stat.txt"; exit 1; }; \
	  echo "rtl-lint: clean in Icarus, Verilator and Yosys; kilnpll_ctrl synthesises to $$cells generic cells, no latch"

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

# Crossed corners, outside CI: each block's shortest bench once at ss -40 C and once at
# ff 125 C, both at 0.665 V, with the passives crossed against the transistors (kr = kc = 0.8 at ss,
# 1.2 at ff) and the plain wire loads: pfdcp for pfd, cp, lpf and bias; osc for vco_stage, vco_v2i,
# tapbuf, dbl, outbuf, div and gcnt; the model bench for the loop. One folder a run,
# build/crossings-BENCH-CORNER, its printout beside it (.log); one run at a time (pfdcp runs two
# ngspice itself). Every run goes; the target fails at the end if any run or row did. Results and
# failures: doc/notes/crossings-03-pump-filter-converter.md (the first cut's: crossings-01).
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
