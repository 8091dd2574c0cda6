CELLS := tp_bias tp_trigen tp_swctl tp_core tp_shaper tp_vcmbuf tp_tmux tp_peakhold
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/tidypulse.toml
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# xschem writes into HOME, which may be empty in CI
XSCHEM := HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	--tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem'

.PHONY: all deps netlists test check main signoff switch-report core-timing crossings layout layout-png seq flow datasheet clean

all: netlists

deps: build/.deps

build/.deps: requirements.txt
	$(PYTHON) -m pip install --no-cache-dir --root-user-action=ignore -q -r requirements.txt
	mkdir -p build && touch $@

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	mkdir -p build/netlist build/home/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	! grep -q "IS MISSING" $@
	test -s $@

test: deps
	$(PYTHON) -m pytest -q tests

main: deps netlists layout
	$(PYTHON) -m tidypulse.main $(CONFIG)

signoff: deps netlists layout
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

check: test signoff
	cat signoff/pending

switch-report: deps netlists
	$(PYTHON) -m tidypulse.switch_report $(CONFIG) > build/reset_switch.md
	mv build/reset_switch.md doc/reset_switch.md

# tp_core drawn by its script; generated subcells are rewritten from scratch each time
layout: build/layout/tp_core.gds

build/layout/tp_core.gds: layout/tp_core.tcl build/netlist/tp_core.spice
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/tp_core.tcl </dev/null
	test -s $@

layout-png: build/layout/tp_core.gds
	$(PYTHON) layout/render.py $< doc/tp_core_layout.png

# one period of tp_core's inputs from the whole circuit, for the bench of the drawn core
core-timing: deps netlists
	$(PYTHON) -m tidypulse.core_timing

# crossing runs outside CI, recorded in doc/crossings.md
crossings: deps netlists layout
	$(PYTHON) -m tidypulse.crossings

# tp_selftest in Icarus, then through the stock flow (about a minute) with a picture of the routed block
seq: deps
	mkdir -p build/seq
	SIGNOFF_DIR=build/seq $(PYTHON) -m tidypulse.seq_bench

flow: deps
	$(PYTHON) -m tidypulse.flow_bench
	$(PYTHON) layout/render.py build/flow/results/sky130hd/tp_selftest/base/6_final.gds doc/tp_selftest_routed.png 800

# tables and plots of doc/datasheet.md from the last sign-off run of the three configurations
RUN_NAME ?= the sign-off run of the three configurations in build/signoff
datasheet: deps
	$(PYTHON) -m tidypulse.datasheet build/signoff/tidypulse build/signoff/tp_core \
	  build/signoff/tidypulse_crossings build/layout/tp_core.gds "$(RUN_NAME)"

clean:
	rm -rf build
