# huebridge-cells build: layouts, cell netlists and testbench decks from source, then sign-off.

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CELLS := hb_prim_mirror hb_prim_pair hb_prim_mim hb_prim_ring hb_prim_pmirror
BENCHES := mirror mim pair
LIBRARY := $(wildcard lib/hbprim/*.tcl)

GDS := $(CELLS:%=build/gds/%.gds)
SPICE := $(CELLS:%=build/spice/%.spice)
DECKS := $(BENCHES:%=build/bench/%_tb.spice)
SYMBOLS := $(wildcard xschem/*.sym)

.PHONY: all layout netlists benches guardcheck test signoff check clean
.DELETE_ON_ERROR:

all: layout netlists benches

layout: $(GDS)
netlists: $(SPICE)
benches: $(DECKS)

build/gds/%.gds: cells/%.tcl scripts/layout.tcl $(LIBRARY)
	HB_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) scripts/layout.tcl </dev/null
	test -s $@

build/spice/%.spice: cells/%.tcl scripts/netlist.tcl $(LIBRARY)
	tclsh scripts/netlist.tcl $* $@

# xschem keeps its user state in ~/.xschem and stops without it
build/bench/%_tb.spice: bench/%_tb.sch $(SYMBOLS) xschemrc
	mkdir -p $(HOME)/.xschem build/bench
	xschem -n -s -q -x --rcfile xschemrc -o build/bench $<
	test -s $@

guardcheck: $(GDS)
	$(PYTHON_EXE) check/guardring.py $(GDS)

test:
	tclsh tests/all.tcl

signoff: all guardcheck
	signoff run signoff/hb_prims.toml

check: test signoff

clean:
	rm -rf build
