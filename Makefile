# the python that runs the tests and the loop checks: PYTHON from the
# environment, else build/venv once setup has made it, else python3
VENV = build/venv
PYTHON ?= $(shell if [ -x $(VENV)/bin/python3 ]; then echo $(VENV)/bin/python3; else echo python3; fi)
SPEC ?= examples/fsk_transmitter.tcl
PYTHON_PACKAGES = numpy scipy sympy pytest
# the kit variant under PDK_ROOT, sky130A where the environment names none
export PDK ?= sky130A

.PHONY: all tools setup size tables netlist layout signoff compare characterise test clean

all: size tables netlist layout signoff

tools:
	@command -v tclsh >/dev/null || { echo "make: tclsh is missing (apt-get install tcl)" >&2; exit 1; }
	@echo 'package require csv' | tclsh >/dev/null 2>&1 || { echo "make: tcllib's csv package is missing (apt-get install tcllib)" >&2; exit 1; }
	@command -v $(PYTHON) >/dev/null || { echo "make: $(PYTHON) is missing" >&2; exit 1; }
	@command -v ngspice >/dev/null || { echo "make: ngspice is missing" >&2; exit 1; }
	@command -v magic >/dev/null || { echo "make: magic is missing" >&2; exit 1; }
	@command -v netgen >/dev/null || { echo "make: netgen is missing" >&2; exit 1; }
	@command -v klayout >/dev/null || { echo "make: klayout is missing" >&2; exit 1; }
	@command -v signoff >/dev/null || { echo "make: signoff is missing, the project's sign-off command" >&2; exit 1; }
	@[ -n "$$PDK_ROOT" ] && [ -d "$$PDK_ROOT/sky130A" ] || { echo "make: PDK_ROOT is not set or holds no sky130A" >&2; exit 1; }

# the packages go into python3 where pip may install them; where the system
# python refuses (PEP 668), into a virtual environment under build/
setup: tools
	@$(PYTHON) -c 'import numpy, scipy, sympy, pytest' 2>/dev/null || \
		$(PYTHON) -m pip install --no-cache-dir --quiet $(PYTHON_PACKAGES) 2>/dev/null || \
		{ echo "make: $(PYTHON) takes no packages, making $(VENV)"; \
		  $(PYTHON) -m venv --system-site-packages $(VENV) && \
		  $(VENV)/bin/python3 -m pip install --no-cache-dir --quiet $(PYTHON_PACKAGES); } || \
		{ echo "make: numpy, scipy, sympy and pytest could not be installed" >&2; exit 1; }

size: setup
	@mkdir -p build/size
	tclsh bin/piloop size $(SPEC) > build/size/$(basename $(notdir $(SPEC))).txt
	@cat build/size/$(basename $(notdir $(SPEC))).txt

# device and mismatch tables, then the pump netlists from them, into build/ for
# signoff to compare with the committed copies
tables: tools
	@mkdir -p build
	tclsh bin/piloop tables --out build/tables --mismatch

netlist: tables
	@mkdir -p build/netlists
	tclsh bin/piloop netlist $(SPEC) --tables build/tables --out build/netlists > build/netlists/report.txt
	@cat build/netlists/report.txt

MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS = cp_bias cp_core cp_cmfb chargepump

# subcells first, the top cell reads their .mag and .exits files
layout: tools
	@command -v $(MAGIC) >/dev/null || { echo "make: magic is missing" >&2; exit 1; }
	@[ -n "$$PDK_ROOT" ] && [ -f "$(MAGICRC)" ] || { echo "make: PDK_ROOT is not set or holds no sky130A magic set-up" >&2; exit 1; }
	@mkdir -p build/layout
	@for cell in $(LAYOUT_CELLS); do \
		rm -f build/layout/$$cell.gds; \
		$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1; \
		if [ ! -f build/layout/$$cell.gds ] || grep -q "^Error" build/layout/$$cell.log; then \
			grep -i "error" build/layout/$$cell.log >&2; \
			echo "make: layout of $$cell failed, see build/layout/$$cell.log" >&2; exit 1; \
		fi; \
		grep "magic drc" build/layout/$$cell.log; \
	done

signoff: setup layout
	signoff run signoff/chargepump.toml

# predicted up/down mismatch against the 30 Monte Carlo samples of the last sign-off; make
# characterise holds it against 300
compare: setup
	$(PYTHON) checks/mismatch_compare.py build/netlists/report.txt build/signoff/chargepump/spec/mismatch

# long forms of the benches and the short forms beside them, on the extracted block at the five
# corners, and the mismatch prediction against 300 Monte Carlo samples, outside CI; writes
# doc/characterisation.rst. The cm_range row of the short cm bench is held against the row of
# that name in signoff/characterise.toml, which reads the long cm_range bench.
SHORT_BENCHES = mismatch cm trim supply
LONG_BENCHES = mismatch cm cm_range clamp cm_startup
COMPARED_BENCHES = mismatch cm

characterise: setup layout
	@mkdir -p build/characterise
	@status=0; \
	signoff sim signoff/chargepump.toml mismatch --corner tt --samples 300 > build/characterise/mismatch_300.txt; \
	tclsh bin/piloop netlist $(SPEC) --out build/characterise/netlists > build/characterise/netlist_report.txt || status=1; \
	$(PYTHON) checks/mismatch_compare.py build/characterise/netlist_report.txt \
		build/signoff/chargepump.sim.mismatch/spec/mismatch 300 > build/characterise/compare_prediction.txt || status=1; \
	cat build/characterise/compare_prediction.txt; \
	for bench in $(SHORT_BENCHES); do \
		signoff sim signoff/chargepump.toml $$bench --samples 0 | tee build/characterise/short_$$bench.txt; \
	done; \
	for bench in $(LONG_BENCHES); do \
		signoff sim signoff/characterise.toml $$bench --samples 0 | tee build/characterise/long_$$bench.txt; \
	done; \
	for bench in $(COMPARED_BENCHES); do \
		$(PYTHON) checks/short_long.py build/signoff/chargepump.sim.$$bench/spec/values.csv \
			build/signoff/chargepump-long.sim.$$bench/spec/values.csv > build/characterise/compare_$$bench.txt || status=1; \
	done; \
	$(PYTHON) checks/short_long.py build/signoff/chargepump.sim.cm/spec/values.csv \
		build/signoff/chargepump-long.sim.cm_range/spec/values.csv > build/characterise/compare_cm_range.txt || status=1; \
	$(PYTHON) checks/characterise.py $(foreach bench,$(COMPARED_BENCHES) cm_range,--compare build/characterise/compare_$(bench).txt) \
		--compare build/characterise/compare_prediction.txt || status=1; \
	exit $$status

test: setup
	PYTHON=$(PYTHON) bash tests/run

clean:
	rm -rf build
