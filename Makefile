XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

cells := $(wildcard cells/*.sch)
netlists := $(patsubst cells/%.sch,build/netlist/%.spice,$(cells))

.PHONY: all netlists stimulus array check-array test check typical crossings clean

all: netlists stimulus check-array

netlists: $(netlists)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

stimulus: build/stimulus/march.inc

build/stimulus/march.inc: scripts/stimulus.py queltra/pattern.py
	$(PYTHON) scripts/stimulus.py build/stimulus

array: netlist/queltra_array.spice

netlist/queltra_array.spice: scripts/array.py
	$(PYTHON) scripts/array.py > $@

check-array:
	$(PYTHON) scripts/array.py | diff -q - netlist/queltra_array.spice

test: all
	$(PYTHON) -m pytest -q tests

# the test command: unit tests, then the whole sign-off
check: test
	signoff run signoff/queltra.toml

# the macro at typical: the march, with its figures
typical: all
	signoff sim signoff/queltra.toml march --corner tt

# the shortest bench of each block once at the crossings that the corners leave out, not in CI
CROSSINGS := ss_hot_low,ff_hot_low,ss_passives_bcs,ff_passives_wcs
CROSSING_BENCHES := cell write0 snm offset column ctrl write1

crossings: all
	signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
		--out build/crossings > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

clean:
	rm -rf build
