# DLL with pulse-width control, IHP SG13G2

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all design netlists layout loop line logic plots behavioural check test signoff leaf crossings model-table clean

all: design

# netlists and the drawn line, which every transistor bench simulates as extracted
design: netlists layout

netlists: $(NETLISTS) build/vcdl/vcdl.spice

# xschem exits 0 even when it writes nothing, so the subckt line is checked
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat build/xschem/$*.log; rm -f $@; exit 1; }

# the line's schematic netlist, leaves first
build/vcdl/vcdl.spice: build/xschem/dstage.spice build/xschem/dstagek.spice build/xschem/tcell.spice spice/vcdl.sp
	@mkdir -p build/vcdl
	cat $^ >$@

# the drawn line; Magic starts from an empty folder so that no old cell is read back
layout: build/layout/vcdl.gds

build/layout/vcdl.gds: layout/vcdl.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/vcdl.tcl >magic.log 2>&1 || { cat magic.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no GDS"; cat build/layout/magic.log; exit 1; }

loop: design
	signoff sim signoff/dll.toml loop --corner typ

line: design
	signoff sim signoff/dll.toml line --corner typ

# logic around the model, once, with no transistor corner
logic:
	signoff sim signoff/dll.toml logic

# plots for doc/, from the typical-corner runs
plots: line loop
	cp build/signoff/dll.sim.line/spec/line/typ/line_tuning.png doc/line_tuning.png
	cp build/signoff/dll.sim.loop/spec/loop/typ/loop_lock.png doc/loop_lock.png

# development loop with behavioural blocks, no kit models
behavioural:
	cd benches/behavioural && ngspice -b loop.sp

# each block's shortest bench at the crossings, outside CI; writes doc/crossings.rst
crossings: design
	$(PYTHON) benches/crossings.py

# the loop bench's 300 MHz run at the three corners, outside CI; writes doc/loop_300.rst
.PHONY: loop-300
loop-300: design
	$(PYTHON) benches/loop300.py

# the line bench on the drawn line at two crossings, outside CI; writes doc/crossings_drawn.rst
.PHONY: crossings-drawn
crossings-drawn: design
	$(PYTHON) benches/crossings.py --drawn

# the loop bench on both runs at two crossings, outside CI; writes doc/crossings_loop.rst
.PHONY: crossings-loop
crossings-loop: design
	$(PYTHON) benches/crossings.py --loop

# model/corners.json from the model bench at every corner; each record is copied out
# at once because the next signoff sim empties the run folder. A missed row still leaves
# a record, so only a missing record stops the table.
model-table: design
	@mkdir -p build/model
	@for corner in typ slow fast; do \
	  signoff sim signoff/dll.toml model --corner $$corner; \
	  cp build/signoff/dll.sim.model/spec/model/$$corner/model_params.json build/model/$$corner.json || exit 1; \
	done
	$(PYTHON) -m model.table collect

# one leaf bench at typ: make leaf BENCH=pfd
leaf: design
	signoff sim signoff/dll.toml $(BENCH) --corner $(or $(CORNER),typ)

test:
	$(PYTHON) -m pytest -q tests

signoff: design
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test signoff

clean:
	rm -rf build
