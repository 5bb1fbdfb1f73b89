PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
KITS := sky130
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
BENCHES := $(patsubst benches/%.sch,build/sky130/bench/%.spice,$(wildcard benches/*.sch))

.PHONY: all build cells test signoff clean

all: build

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $@

build: cells $(BENCHES)

cells: $(VENV)/installed
	$(foreach kit,$(KITS),$(PY) -m tobpix.build --kit $(kit) --out build &&) true

# Bench netlists from xschem. Without --pipe xschem says nothing when its output is not a terminal,
# and it exits 0 on most netlist errors, so its log is searched as well. Without a ~/.xschem folder
# some runs exit 1 and write no netlist.
build/sky130/bench/%.spice: benches/%.sch cells
	mkdir -p $$HOME/.xschem $(@D)
	rm -f $@
	PDK_ROOT=$(PDK_ROOT) PDK=$(PDK) XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/build/sky130/xschem \
	xschem -n -s -q -x --pipe --rcfile $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc --tcl 'set undo_type memory' \
	  -o $(CURDIR)/$(@D) -N $(@F) $< </dev/null >$(@:.spice=.log) 2>&1 || { cat $(@:.spice=.log); rm -f $@; false; }
	@if grep -iw error $(@:.spice=.log) || ! test -s $@; then echo "xschem wrote no usable netlist of $<" >&2; rm -f $@; false; fi

test: build
	$(PY) -m pytest -q

signoff: build
	signoff run signoff/tobpix_sky130.toml
	$(MAKE) standin

clean:
	rm -rf build

# The kit photodiode stalls signoff's runs at femtoamperes (review case DR-2), so our own pixel runs
# stand beside its open rows: the extracted cluster with the diode's rs_int set to zero. They sign
# nothing off.
.PHONY: standin
standin: build
	signoff extract signoff/tobpix_sky130.toml tobpix_cluster4
	$(PY) -m tobpix.standin

# The dim end of the transfer (0, 20, 50 and 200 fA on pixel 1) on the same stand-in, a design
# target outside signoff and CI.
.PHONY: dim
dim: build
	signoff extract signoff/tobpix_sky130.toml tobpix_cluster4
	$(PY) -m tobpix.dim

# Charge that each logic edge couples into BUS, AZG, G and INT of the extracted cluster, against
# its budget. The table goes into doc/cluster.rst, so over-budget rows do not fail the target.
.PHONY: coupling
coupling: build
	signoff extract signoff/tobpix_sky130.toml tobpix_cluster4
	$(PY) -m tobpix.checks.coupling
