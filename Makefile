# ======================================================================
# Makefile  aldref-selfcal build and run targets
# ======================================================================

ROOT        := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BUILD       := $(ROOT)/build
COSIM       := $(BUILD)/cosim

PYTHON      ?= python3
VERILATOR   ?= verilator
NGSPICE     ?= ngspice
NGSPICE_SRC ?= $(abspath $(dir $(shell command -v $(NGSPICE)))/../share/ngspice/scripts/src)

FSM_TOP     := aldref_cal_cosim
FSM_SOURCES := $(ROOT)/rtl/aldref_cal_cosim.sv $(ROOT)/rtl/aldref_cal.sv
FSM_OBJ     := $(COSIM)/$(FSM_TOP)_obj

# Compiler flags from the caller's environment are dropped so that no host
# tuning such as -march=native reaches the model.
unexport CFLAGS CXXFLAGS CPPFLAGS LDFLAGS

.PHONY: all build trim-map typ corners mismatch mismatch-corners crossings crossings-loop crossings-psrr crossings-span psrr-scan late-restart forced-offset forced-offset-crossings forced-offset-tt decision tempco-cost tempco-mismatch amptrim-cost powerup-step bench-step tempco-dc test layout clean

all: build

# ----------------------------------------------------------------------
# FSM for d_cosim
# ----------------------------------------------------------------------
# These are the steps of ngspice's vlnggen script, run here because vlnggen
# names its library after a .v source and cannot name one built from .sv.
build: $(COSIM)/$(FSM_TOP).so

$(COSIM)/$(FSM_TOP).so: $(FSM_SOURCES) $(ROOT)/rtl/aldref_trim_map.svh
	test -f $(NGSPICE_SRC)/verilator_shim.cpp
	rm -rf $(FSM_OBJ)
	mkdir -p $(FSM_OBJ)

	$(VERILATOR) --cc --exe --Mdir $(FSM_OBJ) --prefix Vlng \
	    --top-module $(FSM_TOP) -I$(ROOT)/rtl \
	    -CFLAGS "-fpic -I$(NGSPICE_SRC)" \
	    $(NGSPICE_SRC)/verilator_main.cpp $(NGSPICE_SRC)/verilator_shim.cpp \
	    $(FSM_SOURCES)

	sed -n 's/^ *VL_IN\([0-9]*\)(&\([^)]*\));.*/VL_DATA(\1,\2)/p'    $(FSM_OBJ)/Vlng.h > $(FSM_OBJ)/inputs.h
	sed -n 's/^ *VL_OUT\([0-9]*\)(&\([^)]*\));.*/VL_DATA(\1,\2)/p'   $(FSM_OBJ)/Vlng.h > $(FSM_OBJ)/outputs.h
	sed -n 's/^ *VL_INOUT\([0-9]*\)(&\([^)]*\));.*/VL_DATA(\1,\2)/p' $(FSM_OBJ)/Vlng.h > $(FSM_OBJ)/inouts.h
	test -s $(FSM_OBJ)/inputs.h
	test -s $(FSM_OBJ)/outputs.h

	$(MAKE) -C $(FSM_OBJ) -f Vlng.mk
	$(CXX) -shared -o $@ \
	    $(FSM_OBJ)/verilator_shim.o $(FSM_OBJ)/verilated.o \
	    $(FSM_OBJ)/verilated_threads.o $(FSM_OBJ)/Vlng__ALL.a -pthread

# ----------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------
SIGNOFF     ?= signoff
CONFIG      := signoff/aldref.toml
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

typ: build
	$(SIGNOFF) sim $(CONFIG) powerup --corner tt --samples 0

corners: build
	$(SIGNOFF) sim $(CONFIG) powerup --corner tt,ss_cold,ff_hot --samples 0

# make mismatch CORNER=ss_cold runs the 30 fixed-seed samples at one corner.
CORNER      ?= tt
JOBS        ?= 8
TEMPCO_JOBS ?= 3

mismatch: build layout
	$(SIGNOFF) sim $(CONFIG) powerup --corner $(CORNER) --samples 30 -j $(JOBS) \
	    --out build/signoff/aldref.sim.powerup.$(CORNER); status=$$?; \
	$(PYTHON) scripts/samples.py --sigma build/signoff/aldref.sim.powerup.$(CORNER)/spec/powerup; exit $$status

mismatch-corners: build layout
	sh runs/mismatch/run.sh

crossings: build layout
	sh runs/crossings/run.sh

# Powerup at a 20 ns internal step against 5 ns, three corners and 30
# samples at tt, about 4 h of CPU.
powerup-step: build layout
	sh runs/powerup_step/run.sh

# Tempco on Newton operating points and DC sweeps against the transient
# bench, three corners and 30 samples at tt. The DC-sweep deck did not
# replace the transient one (doc/design_notes.md).
tempco-dc: build layout
	sh runs/tempco_dc/run.sh

# Benches with their cheaper steps against the previous decks, about an
# hour of the whole machine.
bench-step: build layout
	sh runs/bench_step/run.sh previous
	sh runs/bench_step/run.sh current
	sh runs/bench_step/run.sh record

# Loop bench at the five crossings, about 40 min of CPU.
crossings-loop: build layout
	sh runs/crossings/newton.sh loop

# Supply rejection bench at the five crossings, at their own supply and at 1.08 V.
crossings-psrr: build layout
	sh runs/crossings/newton.sh psrr

# Core mirror width against psrr_dc, phase margin and noise, about 90 min of CPU.
psrr-scan: build layout
	python3 runs/psrr_low_supply/scan.py

# Start-up span bench at the five crossings with codes 0, 32 and 63.
crossings-span: build layout
	sh runs/crossings/span.sh

# Powerup at tt with the core forced off after READY, one 90 us run.
late-restart: build layout
	sh runs/late_restart/run.sh

# Forced offsets from -12 to +12 mV at three corners, about 45 powerup runs.
forced-offset: build
	sh runs/forced_offset/run.sh

# Forced +-12 mV at ff_hot_wcs and ff_cold_high, extracted amplifier, 4 runs.
forced-offset-crossings: build layout
	sh runs/forced_offset/extracted.sh

# Forced offsets across +-12 mV at tt, extracted amplifier, 5 runs.
forced-offset-tt: build layout
	NAME=tt CONFIG=signoff/aldref.toml CORNERS=tt OFFSETS=-0.012,-0.006,0,0.006,0.012 \
	    sh runs/forced_offset/extracted.sh

# Balance points of the amplifier and the first search decision at three
# corners, about 20 short runs.
decision: build layout
	sh runs/decision/run.sh

# Tempco bench CPU time, previous deck against this one, and 30 samples at tt.
tempco-cost: build layout
	sh runs/tempco_cost/run.sh

# make tempco-mismatch CORNER=ss_cold runs the tempco bench over the 30
# fixed-seed samples at one corner, three at a time unless TEMPCO_JOBS is set,
# and records every sample in runs/tempco_mismatch/CORNER.txt.
tempco-mismatch: layout
	JOBS=$(TEMPCO_JOBS) sh runs/tempco_mismatch/run.sh $(CORNER)

# Amptrim bench CPU time, previous deck against this one, and 30 samples at tt.
amptrim-cost: layout
	sh runs/amptrim_cost/run.sh

# ----------------------------------------------------------------------
# Tests, as CI runs them
# ----------------------------------------------------------------------
# Both configurations run side by side, so the drawn amplifier's runs fill
# the cores that the whole reference's planted faults leave idle. Each
# output is printed once both have ended.
test: build layout
	$(PYTHON) -m unittest discover -s tests -v
	$(MAKE) test-rules
	$(MAKE) check-rules
	@echo "---------------------------------------- signoff/pending"
	@cat signoff/pending
	@mkdir -p build/signoff
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    /usr/bin/time -f "cpu_s = %U %S, wall_s = %e" $(SIGNOFF) run $$config > build/signoff/$$name.run.txt 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    echo "---------------------------------------- signoff run $$config"; \
	    cat build/signoff/$$(basename $$config .toml).run.txt; \
	done; \
	exit $$status

# ----------------------------------------------------------------------
# Layout rules
# ----------------------------------------------------------------------
# These need the klayout module, which $(PYTHON_EXE) has and python3 in CI
# may not, so the tests are named klayout_*.py and stay out of make test.
PYTHON_EXE  ?= python3
GDS         ?= $(BUILD)/gds/aldref_amp.gds
CELL        ?= aldref_amp

.PHONY: test-rules check-rules

test-rules:
	$(PYTHON_EXE) -m unittest discover -s tests -p 'klayout_*.py' -v

check-rules:
	$(PYTHON_EXE) $(ROOT)/layout/check_rules.py $(GDS) $(CELL)

# ----------------------------------------------------------------------
# Trim code map
# ----------------------------------------------------------------------
# make trim-map KAPPA=0.0021 rewrites rtl/aldref_trim_map.svh.
trim-map:
	$(PYTHON) $(ROOT)/scripts/gen_trim_map.py $(if $(KAPPA),--kappa=$(KAPPA))

# ----------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------
KLAYOUT      ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout:
	mkdir -p $(BUILD)/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) GDS=$(BUILD)/gds/aldref_amp.gds PNG=$(ROOT)/doc/aldref_amp_layout.png \
	    $(KLAYOUT) -zz -r $(ROOT)/layout/aldref_amp.py

clean:
	rm -rf $(COSIM)
