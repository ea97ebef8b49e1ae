# ============================================================================
# Makefile: rowramp bias builds, benches and records
# ============================================================================
SHELL   := /bin/bash
PYTHON  ?= python3
CONFIG  := signoff/rowramp.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON_EXE ?= /opt/eda/bin/python3
GDS     := build/gds/ramp_integrator.gds
CORNER  ?= tt
VDD     ?= 1.8
T       ?= 27
RTL     := rtl/rowramp_ctrl.sv rtl/trip_latch.sv rtl/load_capture.sv rtl/rowramp_ctrl_cosim.sv
COSIM   := build/cosim/rowramp_ctrl.so

.PHONY: all cosim typ test signoff calib powerup crossings tables size layout drc lvs pex layout_png model datasheet clean

all: cosim

# ----------------------------------------------------------------------------
# Controller for d_cosim
# ----------------------------------------------------------------------------
# vlnggen names its library after a .v file among its arguments; with .sv
# sources alone it writes .so, which is renamed here.
cosim: $(COSIM)

$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cp $(RTL) build/cosim/
	cd build/cosim && ngspice vlnggen -- -Wall --top-module rowramp_ctrl_cosim \
	    rowramp_ctrl_cosim.sv rowramp_ctrl.sv trip_latch.sv load_capture.sv > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	test -f build/cosim/.so || { cat build/cosim/vlnggen.log; echo "vlnggen wrote no library"; exit 1; }
	mv build/cosim/.so $@

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
build/python.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# Each target that simulates the core builds what the bench needs: the
# Verilated controller, the drawn integrator's layout and the Python packages.
BENCH_INPUTS := $(COSIM) $(GDS) build/python.stamp

typ: $(BENCH_INPUTS)
	signoff sim $(CONFIG) typ --corner tt

test: $(BENCH_INPUTS) model
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# ----------------------------------------------------------------------------
# Start-up search record
# ----------------------------------------------------------------------------
# The search takes about 6.7 us of transient, too long for CI. Each run is
# appended to the record, and the tt run at 1.8 V and 27 C also rewrites the
# trim that the typ bench loads. CORNER names the MOS process, and the
# resistors and capacitors follow the signoff corner of that process (high
# with ss, low with ff).
CALIB_CORNER = $(or $(filter tt,$(CORNER)),$(if $(filter ss,$(CORNER)),ss_cold),$(if $(filter ff,$(CORNER)),ff_hot))

calib: $(BENCH_INPUTS)
	@test -n "$(CALIB_CORNER)" || { echo "make calib: CORNER must be tt, ss or ff"; exit 1; }
	signoff sim $(CONFIG) calib --corner $(CALIB_CORNER) --at vdd=$(VDD) --at dvdd=$(VDD) \
	    --at temp=$(T) --out build/calib_$(CORNER)_$(VDD)_$(T)
	$(PYTHON) -m rowramp.calib_record --run build/calib_$(CORNER)_$(VDD)_$(T) \
	    --corner $(CALIB_CORNER) --vdd $(VDD) --temp $(T)

# ----------------------------------------------------------------------------
# Power-up record
# ----------------------------------------------------------------------------
# The whole circuit from zero supply: supply ramp, reset release, the wait
# for bias_good and the search, 8 us of transient. CORNER, VDD and T pick
# the condition as for make calib. A failed run is recorded as well, and
# then fails the target.
POWERUP_OUT = build/powerup_$(CORNER)_$(VDD)_$(T)

powerup: $(BENCH_INPUTS)
	@test -n "$(CALIB_CORNER)" || { echo "make powerup: CORNER must be tt, ss or ff"; exit 1; }
	signoff sim $(CONFIG) powerup --corner $(CALIB_CORNER) --at vdd=$(VDD) --at dvdd=$(VDD) \
	    --at temp=$(T) --out $(POWERUP_OUT) || true
	$(PYTHON) -m rowramp.calib_record --bench powerup --run $(POWERUP_OUT) --corner $(CALIB_CORNER) \
	    --vdd $(VDD) --temp $(T) --commit "$$(git rev-parse --short HEAD 2>/dev/null)" \
	    --record tests/cases/powerup_record.csv

# ----------------------------------------------------------------------------
# Crossings record
# ----------------------------------------------------------------------------
# The short benches at the ends of the supply and temperature ranges that
# are not corners of the configuration, about 15 minutes on 4 cores. Every
# figure, and every run that failed, is appended to the record.
crossings: $(BENCH_INPUTS)
	$(PYTHON) -m rowramp.crossings --out build/crossings --record tests/cases/crossings_record.csv

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------
# make size reads the tables of CORNER and T, which make tables must have
# written first.
tables: build/python.stamp
	$(PYTHON) -m rowramp.tables --corner $(CORNER) --temp $(T) --vdd $(VDD)

size: build/python.stamp
	$(PYTHON) -m rowramp.size --corner $(CORNER) --temp $(T)

# ----------------------------------------------------------------------------
# Drawn integrator core
# ----------------------------------------------------------------------------
layout: $(GDS)

$(GDS): layout/ramp_integrator.py spice/ramp_integrator.spice spice/ramp_ota.spice build/python.stamp
	$(PYTHON) layout/ramp_integrator.py

drc: $(GDS)
	signoff run signoff/ramp_integrator.toml --only drc

lvs: $(GDS)
	signoff run signoff/ramp_integrator.toml --only lvs

pex: $(GDS)
	signoff run signoff/ramp_integrator.toml --only pex
	signoff extract signoff/ramp_integrator.toml ramp_integrator

# doc/ramp_integrator_layout.png is committed; this remakes it
layout_png: $(GDS)
	$(PYTHON_EXE) layout/plot_layout.py

# ----------------------------------------------------------------------------
# Controller flow
# ----------------------------------------------------------------------------
# The stock OpenROAD flow of rowramp_ctrl and its routed timing, in build/flow.
# flow/ holds the flow's settings, so the target must be phony.
.PHONY: flow
flow: build/python.stamp
	$(PYTHON) -m rowramp.flow --out build/flow

# ----------------------------------------------------------------------------
# Real-number model
# ----------------------------------------------------------------------------
# The model bench compiles its own copy with the block parameters of its
# corner; this build, with the default parameters, checks the sources.
MODEL_SRC := model/rowramp_model.sv model/model_bench.sv rtl/rowramp_ctrl.sv rtl/trip_latch.sv rtl/load_capture.sv
LOGIC_SRC := model/rowramp_model.sv model/logic_bench.sv rtl/rowramp_ctrl.sv rtl/trip_latch.sv rtl/load_capture.sv

model: build/model/model_bench.vvp build/model/logic_bench.vvp

build/model/model_bench.vvp: $(MODEL_SRC)
	mkdir -p build/model
	iverilog -g2012 -Wall -Wno-timescale -o $@ $(MODEL_SRC)

build/model/logic_bench.vvp: $(LOGIC_SRC)
	mkdir -p build/model
	iverilog -g2012 -Wall -Wno-timescale -o $@ $(LOGIC_SRC)

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------
# Written from the last signoff run of $(CONFIG) and the records in
# tests/cases. It runs no simulation, so run signoff first.
datasheet: build/python.stamp
	$(PYTHON) -m rowramp.datasheet

clean:
	rm -rf build
