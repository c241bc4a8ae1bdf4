# scarlet-hold build

SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC)
CONFIG := signoff/scarlet_hold.toml

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
LEVELS := build/levels/sh_ctrl.spice build/levels/sh_retctl.spice
GENERATED := spice/sh_core.spice spice/sh_macro.spice
STIMULI := benches/array_stimulus.spice benches/rowcol_stimulus.spice

.PHONY: all deps netlists spice symbols layout layout-plot sim test rtl-test sweep entry entry-recorded rail-droop crossings crossings-periphery crossings-retention recorded supply-search gmin-decade signoff clean

all: deps netlists spice layout

# Python packages that the tools and benches import
deps: build/deps.stamp

build/deps.stamp:
	@mkdir -p build
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check numpy pytest matplotlib
	@touch $@

# leaf netlists
netlists: $(NETLISTS) $(LEVELS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# Netlist the schematics that hold kit standard cells as plain subcircuits, so that decks
# include them as levels and signoff gives the kit cells inside their extracted layout.
build/levels/%.spice: xschem/%.sch
	@mkdir -p build/levels $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/levels $<
	@grep -q '^\.subckt ' $@ || { echo "xschem wrote no subcircuit for $<"; exit 1; }

# typed-out levels
spice: $(GENERATED) $(STIMULI)

$(GENERATED) &: spice/gen_netlists.py
	$(PYTHON) spice/gen_netlists.py

$(STIMULI) &: benches/stimulus.py
	$(PYTHON) benches/stimulus.py

# drawn core
layout: build/layout/sh_core.gds

build/layout/sh_core.gds: layout/sh_core.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/sh_core.tcl </dev/null
	@test -s $@ || { echo "magic wrote no layout of sh_core"; exit 1; }

# picture of the drawn core for the docs
layout-plot: build/layout/sh_core.gds
	klayout -zz -r layout/plot_core.py -rd gds=build/layout/sh_core.gds -rd png=doc/plots/sh_core.png

# symbols from the schematics' pins
symbols:
	@mkdir -p $(HOME)/.xschem
	cd xschem && for sch in *.sch; do \
	  xschem -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' --command 'xschem make_symbol; exit' $$sch >/dev/null; done

# main job: whole array at typical
sim: all
	signoff sim $(CONFIG) array --corner tt

# unit tests and the trim search bench
test: all rtl-test
	$(PYTHON) -m pytest tests

rtl-test:
	@mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/tb_trim_search.vvp rtl/trim_search.sv tb/search_memory.sv tb/tb_trim_search.sv
	vvp -n build/rtl/tb_trim_search.vvp

# bit cell sizing sweeps
sweep: netlists
	$(PYTHON) benches/bitcell_sweep.py

# retention entry transients at 125 C, about 25 minutes
entry: all
	$(PYTHON) benches/entry.py

# rail droop and bump of the drawn core in writes and reads, outside CI, about 4 minutes a corner
RAIL_DROOP_CORNERS := tt ss ff
rail-droop: all
	@mkdir -p build/rail_droop; failed=0; for corner in $(RAIL_DROOP_CORNERS); do \
	  echo "rail-droop: $$corner"; \
	  signoff sim benches/rail_droop.toml rail_droop --corner $$corner --out build/rail_droop/$$corner \
	    > build/rail_droop/$$corner.log 2>&1 || { failed=1; echo "rail-droop: $$corner failed, see build/rail_droop/$$corner.log"; }; \
	  grep '^rail_droop ' build/rail_droop/$$corner.log || true; \
	done; exit $$failed

# Crossings of the ranges, outside CI: each block's shortest bench once per crossing,
# as BENCH:CORNER or BENCH:CORNER:SETTING. Corners other than the five are in benches/crossings.toml.
CROSSINGS := benches/crossings.toml
PERIPHERY_CROSSINGS := column:ss column:ff_low_supply column:ff_high_passives column:ss_low_passives \
	standby:ff_low_supply standby:ff_high_passives
RETENTION_CROSSINGS := retention:ss retention:ff_low_supply retention:ff_high_passives retention:ss_low_passives \
	retention:ss:temp=125 retention:sf retention:sf:temp=125 \
	wake:ss wake:ff_low_supply

crossings: crossings-periphery crossings-retention

crossings-periphery: all
	@$(call run_crossings,$(PERIPHERY_CROSSINGS))

crossings-retention: all
	@$(call run_crossings,$(RETENTION_CROSSINGS))

# Run each crossing into its own folder under build/crossings and fail at the end if any run did.
define run_crossings
	mkdir -p build/crossings; failed=0; for run in $(1); do \
	  IFS=: read -r bench corner setting <<< "$$run"; \
	  folder=build/crossings/$$bench.$$corner$${setting:+.$${setting/=/_}}; \
	  echo "crossings: $$bench at $$corner $$setting"; \
	  signoff sim $(CROSSINGS) $$bench --corner $$corner --samples 0 $${setting:+--at $$setting} --out $$folder \
	    > $$folder.log 2>&1 || { failed=1; echo "crossings: $$bench at $$corner $$setting failed, see $$folder.log"; }; \
	  grep '^row ' $$folder.log || true; \
	done; exit $$failed
endef

# Recorded retention runs outside CI, each on the nominal die into build/recorded/NAME.
# supply-search finds the code at 1.98 V and 125 C and holds it at 1.62 V, at ff and fs.
# gmin-decade runs the ss search and holds with every gmin step one decade lower.
RECORDED := build/recorded
recorded: supply-search gmin-decade entry-recorded

supply-search: all
	@$(call run_recorded,supply_search.ff,RETENTION_SEARCH_VDD=1.98,$(CROSSINGS) retention --corner ff --at vdd=1.62)
	@$(call run_recorded,supply_search.fs,RETENTION_SEARCH_VDD=1.98,$(CROSSINGS) retention --corner fs --at vdd=1.62)

gmin-decade: all
	@$(call run_recorded,gmin_decade.ss,RETENTION_GMIN_FLOOR=1e-21,$(CONFIG) retention --corner ss)

# Entry at ss and 125 C at code 0 and 1.62 V, and one cold entry, one core each
entry-recorded: all
	$(PYTHON) benches/entry.py --process ss --vdd 1.62 --temp 125 --code 0 --stop-us 5000 --tmax-ns 200 \
	  --clock-cycles 100 --jobs 1 --no-plot --out $(RECORDED)/entry
	$(PYTHON) benches/entry.py --process ss --vdd 1.62 --temp -40 --code 1 --stop-us 2000 --tmax-ns 500 \
	  --gmin 1e-20 --clock-cycles 100 --jobs 1 --no-plot --out $(RECORDED)/entry

# Run one recorded signoff sim with its setting and keep its log. The run fails if
# signoff does, or if the bench's own log does not name the setting as in force.
define run_recorded
	mkdir -p $(RECORDED); echo "recorded: $(1) with $(2)"; \
	env $(2) signoff sim $(3) --samples 0 -j 1 --out $(RECORDED)/$(1) > $(RECORDED)/$(1).log 2>&1 \
	  || { echo "recorded: $(1) failed, see $(RECORDED)/$(1).log"; exit 1; }; \
	grep '^row ' $(RECORDED)/$(1).log || true; \
	grep -rh --include=command.log '^# recorded-run settings' $(RECORDED)/$(1)/spec \
	  || { echo "recorded: $(1) ran without $(2) in force"; exit 1; }
endef

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
