# euryldo: netlists, layouts, the load step at tt, and the whole sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := euryldo_bias euryldo_ea euryldo_buf euryldo_fda euryldo_pass euryldo_div
NETLISTS := $(CELLS:%=build/netlist/%.spice)
DRAWN := euryldo_ea euryldo_buf euryldo_fda
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: all netlists layout plots curves test test-measure review crossings clean

all: netlists layout
	signoff sim signoff/euryldo.toml load_step --corner tt | grep -E 'undershoot_mv'

netlists: $(NETLISTS)

# xschem exits 0 on some failures, so the netlist itself is checked
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o build/netlist $< > build/netlist/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "no netlist for $*, see build/netlist/$*.log"; exit 1; }
	@! grep -qE '\<net[0-9]+\>' $@ || { echo "unconnected pin in xschem/$*.sch (net<n> in its netlist)"; rm -f $@; exit 1; }

layout: $(LAYOUTS)

# Magic exits 0 after a Tcl error, so the GDS itself is checked
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@ || { echo "no layout for $*, see build/layout/$*.log"; exit 1; }

# README pictures of the drawn blocks, from the built GDS (committed PNGs)
plots: layout
	$(KLAYOUT_PYTHON) layout/plot.py build/layout doc

test-measure:
	$(PYTHON) tests/measure.py

test: netlists layout test-measure
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

# Design-review runs on edited copies of the netlists (doc/design_review.rst)
review: netlists
	sh review/run.sh

# Datasheet curves from the benches (committed PNGs in doc/)
curves: netlists layout
	sh plots/run.sh
	build/venv/bin/python plots/curves.py build/plots doc

# Short benches at the corner crossings, by hand and not in CI (doc/crossings.md)
crossings: netlists layout
	sh crossings/run.sh

clean:
	rm -rf build
