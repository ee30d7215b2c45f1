# huebridge-cells build: layouts, cell netlists and testbench decks from source, then sign-off.

# xschemrc and the tests read these from the environment
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
export PDK_ROOT PYTHON_EXE
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYERS := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

CELLS := hb_prim_mirror hb_prim_pair hb_prim_mim hb_prim_ring hb_prim_pmirror hb_prim_res
BENCHES := mirror mim pair iref startup restart loop step supply offset noise powerup
# blocks with an xschem schematic, netlisted from it rather than from their layout script
BLOCKS := hb_iref hb_nmccb
# blocks drawn in xschem, laid out or not yet
SCHEMATICS := hb_iref hb_nmccb
LIBRARY := $(wildcard lib/hbprim/*.tcl)

GDS := $(CELLS:%=build/gds/%.gds) $(BLOCKS:%=build/gds/%.gds)
SPICE := $(CELLS:%=build/spice/%.spice) $(SCHEMATICS:%=build/spice/%.spice)
DECKS := $(BENCHES:%=build/bench/%_tb.spice)
SYMBOLS := $(wildcard xschem/*.sym)
PICTURES := $(CELLS:%=build/pictures/%.png) $(BLOCKS:%=build/pictures/%.png) \
    $(patsubst bench/%.sch,build/pictures/%.svg,$(wildcard bench/*.sch)) $(SCHEMATICS:%=build/pictures/%.svg)

.PHONY: all layout netlists benches pictures guardcheck test signoff check clean
.DELETE_ON_ERROR:

all: layout netlists benches

layout: $(GDS)
netlists: $(SPICE)
benches: $(DECKS)

# Each Magic run's output, banner included, goes to its log. A non-zero exit or a missing GDS
# is a failure, and then the log after the banner is shown. The cell's picture is removed
# with its GDS.
LAYOUT_LOG = build/log/$*.layout.log

build/gds/%.gds: cells/%.tcl scripts/layout.tcl $(LIBRARY)
	@mkdir -p build/log
	@echo "layout $*: log in $(LAYOUT_LOG)"
	@HB_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) scripts/layout.tcl </dev/null >$(LAYOUT_LOG) 2>&1; \
	status=$$?; \
	if [ $$status -ne 0 ] || [ ! -s $@ ]; then \
	    { sed -n '/^Loading "scripts\/layout.tcl"/,$$p' $(LAYOUT_LOG) | sed 1d | grep . || tail -n 30 $(LAYOUT_LOG); } >&2; \
	    echo "layout $*: failed with Magic exit status $$status and no $@, full log in $(LAYOUT_LOG)" >&2; \
	    rm -f $@ build/pictures/$*.png; exit 1; \
	fi

# hb_nmccb places hb_iref's cell view, which the layout of hb_iref leaves in build/mag.
build/gds/hb_nmccb.gds: build/gds/hb_iref.gds

build/spice/%.spice: cells/%.tcl scripts/netlist.tcl $(LIBRARY)
	tclsh scripts/netlist.tcl $* $@

# The kit divides each device's mismatch by the root of its mult parameter, which the symbols'
# lvs_format leaves out, so mult is copied from m. Without it every finger of a device would
# share one random draw, and a mult=24 mirror would show the mismatch of one finger.
COPY_MULT = sed -E '/^X[MC]/ s/ m=([0-9]+)$$/ m=\1 mult=\1/'

# The block's netlist for LVS, in the symbols' lvs_format. xschem writes absolute paths on its
# first line and above each subcircuit, which differ between checkouts, so they are dropped.
# hb_iref is signed off as a cell of its own, so xschem_libs keeps its subcircuit out of the
# blocks that hold it. A subcell with no layout of its own (hb_nmccb_core) is written into its
# block, so every schematic is a prerequisite.
$(SCHEMATICS:%=build/spice/%.spice): build/spice/%.spice: xschem/%.sch $(wildcard xschem/*.sch) $(SYMBOLS) xschemrc
	mkdir -p $(HOME)/.xschem build/spice/xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set lvs_netlist 1; set xschem_libs {hb_iref}' -o build/spice/xschem $<
	{ echo "* $*, netlisted by xschem from xschem/$*.sch"; sed -e 1d -e '/^\*\* s[yc][mh]_path:/d' build/spice/xschem/$*.spice | $(COPY_MULT); } > $@
	grep -q '^\.subckt $* ' $@

# xschem keeps its user state in ~/.xschem and stops without it. Signoff supplies our own
# cells, so xschem_libs keeps xschem from writing a subcircuit for a symbol of ours that has a
# schematic (hb_iref), and a deck that still holds one is refused.
build/bench/%_tb.spice: bench/%_tb.sch $(SYMBOLS) xschemrc
	mkdir -p $(HOME)/.xschem build/bench
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set xschem_libs {$(CURDIR)/xschem/}' -o build/bench $<
	test -s $@
	! grep -qi '^\.subckt' $@

# xschem draws without a display, so pictures need no X server
pictures: $(PICTURES)

build/pictures/%.png: build/gds/%.gds scripts/pictures.py $(LAYERS)
	$(PYTHON_EXE) scripts/pictures.py layout --layers $(LAYERS) $< $@

build/pictures/%.svg: bench/%.sch scripts/pictures.py scripts/schematic_svg.tcl $(SYMBOLS) xschemrc
	$(PYTHON_EXE) scripts/pictures.py schematic --rcfile xschemrc $< $@

build/pictures/%.svg: xschem/%.sch scripts/pictures.py scripts/schematic_svg.tcl $(SYMBOLS) xschemrc
	$(PYTHON_EXE) scripts/pictures.py schematic --rcfile xschemrc $< $@

# The datasheet's picture of the block, copied from its build so that the document shows it
doc/hb_nmccb_layout.png: build/pictures/hb_nmccb.png
	cp $< $@

guardcheck: $(GDS)
	$(PYTHON_EXE) check/guardring.py $(GDS)

# The comparisons of the hand model (tests/pz.test) run the loop and offset benches' decks, and
# the start-up cases (tests/startup.test) the startup and restart decks.
test: build/bench/loop_tb.spice build/bench/offset_tb.spice build/bench/startup_tb.spice build/bench/restart_tb.spice
	tclsh tests/all.tcl

# Both configurations run even when the first fails, so one make shows every verdict.
signoff: all guardcheck
	@status=0; \
	signoff run signoff/hb_prims.toml || status=1; \
	signoff run signoff/hb_nmccb.toml || status=1; \
	exit $$status

check: test signoff

clean:
	rm -rf build
