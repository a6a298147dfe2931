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

.PHONY: all netlists layout plots curves test test-measure test-fit model-test records review crossings clean

all: netlists layout
	signoff sim signoff/euryldo.toml load_step --corner tt --samples 0 | grep -E 'undershoot_mv'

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

test-fit:
	$(PYTHON) tests/test_model.py

MODEL_SOURCES := model/euryldo.sv model/euryldo_tb.sv
MODEL_BUILD ?= build/model-test
MODEL_PARAMS ?=
VERILATOR_FLAGS := --binary --timing -Wno-fatal --top-module euryldo_tb

.PHONY: model-test records

# The model's testbench in Icarus and Verilator, which must print the same checks.
# MODEL_PARAMS=FILE runs it with a fitted parameter file.
model-test:
	@mkdir -p $(MODEL_BUILD)
	@if [ -n "$(MODEL_PARAMS)" ] && [ ! -r "$(MODEL_PARAMS)" ]; then echo "cannot read $(MODEL_PARAMS)"; exit 1; fi
	iverilog -g2012 -o $(MODEL_BUILD)/euryldo_tb.vvp $(MODEL_SOURCES)
	verilator $(VERILATOR_FLAGS) -Mdir $(MODEL_BUILD)/verilator $(MODEL_SOURCES) > $(MODEL_BUILD)/verilator.log 2>&1 \
		|| { tail -20 $(MODEL_BUILD)/verilator.log; exit 1; }
	@args="$$( [ -z "$(MODEL_PARAMS)" ] || cat $(MODEL_PARAMS))"; status=0; \
	for sim in icarus verilator; do \
		if [ $$sim = icarus ]; then run="vvp -n $(MODEL_BUILD)/euryldo_tb.vvp"; \
		else run=$(MODEL_BUILD)/verilator/Veuryldo_tb; fi; \
		echo "== $$sim"; \
		$$run $$args > $(MODEL_BUILD)/$$sim.log 2>&1; code=$$?; \
		cat $(MODEL_BUILD)/$$sim.log; \
		grep -E '^(check |[a-z0-9_]+ = )' $(MODEL_BUILD)/$$sim.log > $(MODEL_BUILD)/$$sim.figures; \
		if [ $$code -ne 0 ] || ! grep -qx PASS $(MODEL_BUILD)/$$sim.log; then echo "model-test: $$sim failed"; status=1; fi; \
	done; \
	if ! cmp -s $(MODEL_BUILD)/icarus.figures $(MODEL_BUILD)/verilator.figures; then \
		echo "model-test: Icarus and Verilator differ"; diff $(MODEL_BUILD)/icarus.figures $(MODEL_BUILD)/verilator.figures; status=1; fi; \
	exit $$status

# Long records of the model, by hand and not in CI (MODEL_PARAMS=FILE adds a fitted set)
records:
	sh model/records.sh $(MODEL_PARAMS)

test: netlists layout test-measure test-fit model-test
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
