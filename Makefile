# Falspur: main run, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/falspur.toml
TRAIN := build/signoff/falspur.sim.train/spec/train/tt

.PHONY: all setup run test pytest signoff mismatch100 mismatch-blocks levels startup layout layout-figure clean

all: run

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p build && touch $@

# The whole circuit at typical: width, peak and power, and a plot of the pulse
run: setup
	signoff sim $(CONFIG) train --corner tt
	$(PYTHON) -m falspur.plot train $(TRAIN)/train_train.dat doc/figures/pulse_tt.png

test: layout pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout
	cat signoff/pending
	signoff run signoff/core.toml
	signoff run $(CONFIG)

# Longer runs, recorded under doc/notes
mismatch100: setup
	signoff sim $(CONFIG) mismatch --corner tt --samples 100

# Width sigma with one block's mismatch on at a time, 20 samples each, schematic only.
# signoff sim exits 1 here because the row's shift is not printed in this mode, so each
# sample's own log is read, and a missing width fails.
BLOCKS := s2d ingate scl_buf scl_nand replica_bias driver
MISMATCH_RUNS := build/signoff/falspur.sim.mismatch/spec/mismatch
mismatch-blocks: setup
	mkdir -p build
	printf '| block | samples | mean (ps) | sigma (ps) | worst from mean (ps) |\n|---|---|---|---|---|\n' > build/mismatch_blocks.md
	for block in $(BLOCKS); do \
		FALSPUR_MISMATCH_BLOCK=$$block signoff sim $(CONFIG) mismatch --corner tt --samples 20 --schematic > /dev/null || true; \
		$(PYTHON) -m falspur.spread $$block $(MISMATCH_RUNS) >> build/mismatch_blocks.md || exit 1; \
	done
	cat build/mismatch_blocks.md

levels: setup
	signoff sim $(CONFIG) levels --corner tt --samples 20

# Start-up at the slow cold corner, with a plot of VP
startup: setup
	signoff sim $(CONFIG) startup --corner ss_cold
	$(PYTHON) -m falspur.plot startup build/signoff/falspur.sim.startup/spec/startup/ss_cold/startup.dat doc/figures/startup_ss_cold.png

# The drawn core, build/gds/core.gds
PYTHON_EXE ?= $(PYTHON)
layout: setup
	$(PYTHON_EXE) layout/core.py

layout-figure: layout
	$(PYTHON_EXE) layout/figure.py build/gds/core.gds doc/figures/core_layout.png

clean:
	rm -rf build
