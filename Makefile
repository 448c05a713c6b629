# ==============================================================================
# Makefile   build, simulate and sign off the phase shifter
# ==============================================================================
SHELL   := /bin/bash
CORNER  ?= typical
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL     := logic/rtl/phase_clock_gate.sv logic/rtl/phase_register.sv logic/rtl/phase_encoder.sv logic/rtl/phase_logic.sv
export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
KIT_CELLS   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
KIT_VERILOG := $(KIT_CELLS)/verilog/sg13g2_udp.v $(KIT_CELLS)/verilog/sg13g2_stdcell.v
KIT_LIBERTY := $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: all rtl gates gds layout layout-plot tables benches sim test pytest signoff pending plots block crossings routes contributors clean

all: rtl gates layout benches

# ------------------------------------------------------------------------------
# Logic for d_cosim
# ------------------------------------------------------------------------------
rtl: build/logic/phase_logic_cosim.vvp

# Icarus skips the ifnone timing paths of the kit's cell models with a
# 'sorry' line for each, so those lines are dropped.
build/logic/phase_logic_cosim.vvp: $(RTL) logic/tb/phase_logic_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s phase_logic_cosim -o $@ $^ $(KIT_VERILOG) 2>&1 | { grep -v 'sorry: ifnone' || true; }; \
	exit $${PIPESTATUS[0]}

# ------------------------------------------------------------------------------
# Logic as kit cells for the power bench
# ------------------------------------------------------------------------------
gates: build/logic/phase_logic.spice

build/logic/phase_logic.v: $(RTL) logic/flow/gates.tcl
	@mkdir -p $(@D)
	LIBERTY=$(KIT_LIBERTY) RTL="$(RTL)" NETLIST=$@ yosys -q -c logic/flow/gates.tcl -l build/logic/gates.log

build/logic/phase_logic.spice: build/logic/phase_logic.v pewter_steer/gates.py
	$(PYTHON) -m pewter_steer.gates $< $@

# ------------------------------------------------------------------------------
# Drawn core, and its two blocks alone for their own DRC and LVS
# ------------------------------------------------------------------------------
LAYOUT := build/layout/core.gds build/layout/gilbert_vga.gds build/layout/dac.gds
SCHEMATIC := circuits/core.spice circuits/gilbert_vga.spice circuits/dac.spice

gds: $(LAYOUT)

layout: gds build/layout/core_merged.spice

build/layout/%.gds: layout/core.py
	$(PYTHON) layout/core.py $@ --cell $*

# Magic's extraction of the core with the fingers of each device joined, which
# the benches of the macro simulate
build/layout/core_merged.spice: build/layout/core.gds build/layout/gilbert_vga.gds build/layout/dac.gds $(SCHEMATIC) pewter_steer/merge.py
	signoff extract signoff/core.toml core
	$(PYTHON) -m pewter_steer.merge build/extracted/core.spice $@ $(SCHEMATIC)

# The datasheet's picture of the core
layout-plot: build/layout/core.gds
	$(PYTHON) layout/plot.py $< doc/plots/core_layout.png --width 700

# The datasheet's route and current-density tables and the route list of the
# benches, from the drawing's own records
tables:
	$(PYTHON) layout/tables.py

# ------------------------------------------------------------------------------
# Generated benches
# ------------------------------------------------------------------------------
benches:
	$(PYTHON) -m pewter_steer.power --write benches
	$(PYTHON) -m pewter_steer.stability --write benches

# ------------------------------------------------------------------------------
# The 16 states at one corner
# ------------------------------------------------------------------------------
sim: rtl layout
	signoff sim signoff/phase_shifter.toml states --corner $(CORNER) --samples 0 --out build/sim/$(CORNER)
	@cat build/sim/$(CORNER)/spec/states/$(CORNER)/states_table.txt

# ------------------------------------------------------------------------------
# What CI runs
# ------------------------------------------------------------------------------
test: rtl pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, because the
# core's short configuration would otherwise hold up the macro's long one.
# Each log is printed whole once its run ends.
signoff: rtl gates layout
	@mkdir -p build/logs; pids=(); \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids+=($$!); \
	done; \
	status=0; index=0; for config in $(CONFIGS); do \
	  wait $${pids[$$index]} || status=1; index=$$((index + 1)); \
	  echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; exit $$status

pending:
	@echo "== signoff/pending (unmet rows and parts not built yet)"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Datasheet plots from a signoff run folder (needs requirements-docs.txt).
# LABEL names the run and the view, e.g. "extracted core, CI check of 0d4f065".
# ------------------------------------------------------------------------------
RUN ?= build/signoff/phase_shifter
LABEL ?= extracted core, $(notdir $(RUN))
plots:
	$(PYTHON) -m pewter_steer.plots $(RUN) "$(LABEL)"

# ------------------------------------------------------------------------------
# Corner crossings outside CI, recorded in doc/crossings.rst
# ------------------------------------------------------------------------------
CROSSINGS := fast_wcs_cold_high fast_wcs_hot_low slow_bcs_cold_low fast_hot_low
CROSSING_BENCHES := states power stability

crossings: rtl gates layout
	@status=0; for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 \
	    --out build/crossings/$$corner || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Routes' resistance and inductance in the core, outside CI:
# make routes CORNER=typical [ROUTES=FILE.csv in place of layout/tables.py's]
# ------------------------------------------------------------------------------
ROUTES ?=
ROUTE_TABLE = $(if $(ROUTES),$(ROUTES),build/layout/routes.csv)
ROUTE_BENCHES := states_routes stability_routes
ROUTE_RUNS := build/routes/$(CORNER)

# The extracted and the routed core run side by side, one ngspice each.
routes: rtl gates layout
ifeq ($(ROUTES),)
	@test -f layout/tables.py || { echo "routes: layout/tables.py is not in this tree, so there is no route table; give ROUTES=FILE.csv"; exit 1; }
	$(PYTHON) layout/tables.py
	@test -f $(ROUTE_TABLE) || { echo "routes: layout/tables.py wrote no $(ROUTE_TABLE)"; exit 1; }
endif
	$(PYTHON) -m pewter_steer.routes write $(ROUTE_TABLE) build/layout/core_merged.spice build/layout/core_routes.spice $(SCHEMATIC)
	@mkdir -p $(ROUTE_RUNS); \
	signoff sim benches/routes/routes.toml $(ROUTE_BENCHES) --corner $(CORNER) --samples 0 -j 1 \
	  -D core_netlist=build/layout/core_merged.spice --out $(ROUTE_RUNS)/extracted > $(ROUTE_RUNS)/extracted.log 2>&1 & extracted=$$!; \
	signoff sim benches/routes/routes.toml $(ROUTE_BENCHES) --corner $(CORNER) --samples 0 -j 1 \
	  -D core_netlist=build/layout/core_routes.spice --out $(ROUTE_RUNS)/routed > $(ROUTE_RUNS)/routed.log 2>&1 & routed=$$!; \
	status=0; wait $$extracted || status=1; wait $$routed || status=1; \
	for view in extracted routed; do echo "== $$view core"; cat $(ROUTE_RUNS)/$$view.log; done; \
	test $$status = 0 && $(PYTHON) -m pewter_steer.routes compare $(ROUTE_RUNS)/extracted $(ROUTE_RUNS)/routed --corner $(CORNER)

# ------------------------------------------------------------------------------
# Mismatch contributors outside CI, recorded in "Mismatch contributors":
# make contributors CORNER=slow SEEDS="11 27 22" [GROUPS="followers quads"]
# ------------------------------------------------------------------------------
SEEDS  ?= 11 27 22
GROUPS ?= filter_resistors filter_capacitors followers sinks lower_pairs degeneration trim quads dac \
          loads collector_feed bias logic
CONTRIBUTOR_RUNS := build/contributors/$(CORNER)

# Each sample runs once with all its mismatch and once for each group. The
# first also runs with none, which must give the figures of the run without
# mismatch, and with none and every rppd at the kit's mm_ok=0 (kit_rppd).
CONTRIBUTOR_CASES := nominal kit_rppd seed$(firstword $(SEEDS))_none \
                     $(foreach seed,$(SEEDS),$(foreach group,all $(GROUPS),seed$(seed)_$(group)))

# The extraction is used as it stands, because make layout would extract the
# core again.
contributors:
	@test -f build/layout/core_merged.spice || { echo "contributors: no build/layout/core_merged.spice; run make layout"; exit 1; }
	rm -rf $(CONTRIBUTOR_RUNS)
	mkdir -p $(CONTRIBUTOR_RUNS)
	git describe --always --dirty > $(CONTRIBUTOR_RUNS)/commit
	$(MAKE) --no-print-directory -j 3 $(CONTRIBUTOR_CASES:%=$(CONTRIBUTOR_RUNS)/%.done)
	$(PYTHON) -m pewter_steer.contributors table $(CONTRIBUTOR_RUNS) --corner $(CORNER) --out doc/contributors.rst

# One signoff run folder and one ngspice at a time for each case
$(CONTRIBUTOR_RUNS)/%.done:
	@run=$*; rppd=nominal; \
	case $$run in \
	  nominal)  seed=none; group=all ;; \
	  kit_rppd) seed=$(firstword $(SEEDS)); group=none; rppd=kit ;; \
	  *)        seed=$${run%%_*}; seed=$${seed#seed}; group=$${run#*_} ;; \
	esac; \
	git describe --always --dirty > $(@D)/$*.commit; \
	/usr/bin/time -f "%U %S" -o $(@D)/$*.cpu \
	  signoff sim benches/contributors/contributors.toml states_block --corner $(CORNER) --samples 0 -j 1 \
	  -D seed=$$seed -D group=$$group -D rppd=$$rppd --out $(@D)/$* > $(@D)/$*.log 2>&1 \
	  || { cat $(@D)/$*.log; exit 1; }; \
	touch $@; echo "== $* done"

# ------------------------------------------------------------------------------
# Hand run of one block bench: make block DECK=benches/blocks/qaf_ac.sp CORNER=slow
# ------------------------------------------------------------------------------
block:
	@test -n "$(DECK)" || { echo "give DECK=benches/blocks/NAME.sp"; exit 2; }
	@dir=build/blocks/$$(basename $(DECK) .sp)_$(CORNER); mkdir -p $$dir; \
	benches/blocks/models.sh $(CORNER) > $$dir/models.spice; \
	cp $(DECK) $$dir/deck.sp; \
	cd $$dir && SPICE_USERINIT_DIR=$(CURDIR)/benches/spiceinit ngspice -b deck.sp > run.log 2>&1; \
	status=$$?; grep -v '^\s*$$' run.log | tail -60; exit $$status

clean:
	rm -rf build
