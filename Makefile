# ============================================================================
# Makefile: rowramp bias builds, benches and records
# ============================================================================
SHELL   := /bin/bash
PYTHON  ?= python3
CONFIG  := signoff/rowramp.toml
CORNER  ?= tt
VDD     ?= 1.8
T       ?= 27
RTL     := rtl/rowramp_ctrl.sv rtl/trip_latch.sv rtl/rowramp_ctrl_cosim.sv
COSIM   := build/cosim/rowramp_ctrl.so

.PHONY: all cosim typ test signoff calib tables size layout drc lvs pex model datasheet clean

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
	    rowramp_ctrl_cosim.sv rowramp_ctrl.sv trip_latch.sv > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	test -f build/cosim/.so || { cat build/cosim/vlnggen.log; echo "vlnggen wrote no library"; exit 1; }
	mv build/cosim/.so $@

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
typ: $(COSIM)
	signoff sim $(CONFIG) typ --corner tt

test: $(COSIM)
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

# ----------------------------------------------------------------------------
# Parts not built yet
# ----------------------------------------------------------------------------
calib tables size layout drc lvs pex model datasheet:
	@echo "make $@: not built yet, listed in signoff/pending"; exit 1

clean:
	rm -rf build
