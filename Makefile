# ==============================================================================
# Makefile  Simulation, tests and sign-off of meltot
# ==============================================================================

PYTHON        ?= python3
DATASHEET_RUN ?= the last signoff run
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS       := signoff/core.toml signoff/meltot.toml
BUILD         := build

.PHONY: all sim live test layout layout-png signoff check sweeps datasheet clean

all: check

# one pixel and one 8 pC pulse through the channel at tt
sim:
	mkdir -p $(BUILD)/sim
	printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > $(BUILD)/sim/.spiceinit
	cd $(BUILD)/sim && ngspice -b -D first_pixels=1 ../../benches/channel.sp > sim.log 2>&1 || (tail -20 sim.log; exit 1)
	SIGNOFF_DIR=$(BUILD)/sim $(PYTHON) -m meltot.post sim

# e_out after a live range change or DAC code step, outside the sign-off
live:
	mkdir -p $(BUILD)/live
	printf 'include = "signoff/meltot.toml"\n\n[[bench]]\nname    = "live"\ndeck    = "benches/live.sp"\npost    = "python3 -m meltot.post live"\nminutes = 120\n' > $(BUILD)/live/live.toml
	signoff sim $(BUILD)/live/live.toml live --corner tt,ss_cold --at live_case=1,2,3,4,5,6 -j 2 --out $(BUILD)/live/run

test:
	$(PYTHON) -m pytest -q tests

# GDS of the drawn core blocks; the KLayout Python module draws them
layout:
	$(LAYOUT_PYTHON) layout/draw_core.py --out $(BUILD)/layout

layout-png:
	$(LAYOUT_PYTHON) layout/draw_core.py --out $(BUILD)/layout --png doc

# long ToT sweeps and the photopeak from the behavioural model at every
# corner, into doc/; not part of check. A corner that fails is written down.
sweeps: layout
	-signoff sim signoff/meltot.toml model --samples 0 -j 2 --out $(BUILD)/sweeps
	$(PYTHON) -m meltot.sweeps $(BUILD)/sweeps doc "make sweeps"

# figures tables and plots of doc/datasheet.rst from the last signoff run
# (build/signoff) and the output of make sweeps (doc); name the run in
# DATASHEET_RUN
datasheet:
	$(PYTHON) -m meltot.datasheet $(BUILD)/signoff doc doc "$(DATASHEET_RUN)" "make datasheet"

signoff: layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test signoff

clean:
	rm -rf $(BUILD)
