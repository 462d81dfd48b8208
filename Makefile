XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON ?= python3

cells := $(wildcard cells/*.sch)
netlists := $(patsubst cells/%.sch,build/netlist/%.spice,$(cells))

.PHONY: all netlists stimulus array check-array layout picture plots test check typical crossings clean

all: netlists stimulus check-array layout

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

layout: build/layout/queltra_array.gds

build/layout/queltra_array.gds: layout/queltra_array.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/magic.log 2>&1 || { tail build/layout/magic.log; exit 1; }
	@test -s $@

# outside CI: the drawn array as a picture for the documents
picture: doc/queltra_array.png

doc/queltra_array.png: build/layout/queltra_array.gds scripts/picture.py
	klayout -zz -r scripts/picture.py -rd gds=$< -rd png=$@

# outside CI: the datasheet's plots from a whole sign-off run, this checkout's own unless RUN names another;
# -zz has no font database, so klayout runs in -z on Qt's offscreen platform
RUN ?= build/signoff/queltra

plots:
	QT_QPA_PLATFORM=offscreen klayout -z -nc -rx -r scripts/plots.py -rd run=$(RUN) -rd doc=doc

test: all
	$(PYTHON) -m pytest -q tests

# the test command: unit tests, then the whole sign-off of each configuration, the drawn array first
check: test
	status=0; \
	signoff run signoff/array.toml || status=1; \
	signoff run signoff/queltra.toml || status=1; \
	exit $$status

# the macro at typical: the march, with its figures
typical: all
	signoff sim signoff/queltra.toml march --corner tt

# the shortest bench of each block once at the crossings that the corners leave out, not in CI
CROSSINGS := ss_hot_low,ff_hot_low,ss_passives_bcs,ff_passives_wcs
CROSSING_BENCHES := cell write0 snm offset column ctrl write1

crossings: all
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
		--out build/crossings > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

clean:
	rm -rf build
