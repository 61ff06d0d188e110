PYTHON ?= python3
SPEC ?= examples/fsk_transmitter.tcl
PYTHON_PACKAGES = numpy scipy sympy pytest

.PHONY: all tools setup size signoff test clean

all: size signoff

tools:
	@command -v tclsh >/dev/null || { echo "make: tclsh is missing (apt-get install tcl)" >&2; exit 1; }
	@command -v $(PYTHON) >/dev/null || { echo "make: $(PYTHON) is missing" >&2; exit 1; }
	@command -v ngspice >/dev/null || { echo "make: ngspice is missing" >&2; exit 1; }
	@command -v signoff >/dev/null || { echo "make: signoff is missing, the project's sign-off command" >&2; exit 1; }
	@[ -n "$$PDK_ROOT" ] && [ -d "$$PDK_ROOT/sky130A" ] || { echo "make: PDK_ROOT is not set or holds no sky130A" >&2; exit 1; }

setup: tools
	@$(PYTHON) -c 'import numpy, scipy, sympy, pytest' 2>/dev/null || \
		$(PYTHON) -m pip install --no-cache-dir --quiet $(PYTHON_PACKAGES)

size: setup
	@mkdir -p build/size
	tclsh bin/piloop size $(SPEC) > build/size/$(basename $(notdir $(SPEC))).txt
	@cat build/size/$(basename $(notdir $(SPEC))).txt

signoff: setup
	signoff run signoff/chargepump.toml

test: setup
	bash tests/run

clean:
	rm -rf build
