# Falspur: main run, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/falspur.toml
TRAIN := build/signoff/falspur.sim.train/spec/train/tt

.PHONY: all setup run test pytest signoff model model-records mismatch100 mismatch-blocks levels startup \
	layout layout-figure clean jitter pulse-corners width-temperature band-record rate-record

all: run

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p build && touch $@

# The whole circuit at typical: width, peak and power, and a plot of the pulse. The bench
# writes a line to build/progress.log as each width run and the train start and end, which
# is shown while it runs.
PROGRESS := $(CURDIR)/build/progress.log
run: setup layout model
	@rm -f $(PROGRESS) && touch $(PROGRESS)
	@tail -n +1 -f $(PROGRESS) & watcher=$$!; \
	FALSPUR_PROGRESS=$(PROGRESS) FALSPUR_START=$$(date +%s) signoff sim $(CONFIG) train --corner tt; \
	status=$$?; sleep 1; kill $$watcher; exit $$status
	$(PYTHON) -m falspur.plot train $(TRAIN)/train_train.dat doc/figures/pulse_tt.png

test: layout model pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout model
	cat signoff/pending
	signoff run signoff/core.toml
	signoff run signoff/s2d.toml
	signoff run signoff/driver.toml
	signoff run $(CONFIG)

# The Verilog-A blocks, built by OpenVAF; the model bench builds its own copy in each run
model: setup
	$(PYTHON) -m falspur.model compile build/model

# Longer runs, recorded under doc/notes

# Model records: width against trim code at the four corners (the model fitted at each code
# and corner, beside the transistors of the same run) and the spectrum, from the model bench's
# runs.
MODEL_RUNS := build/records/model/spec/model
JOBS ?= 4
model-records: setup
	rm -rf build/records
	signoff sim $(CONFIG) model --corner tt,ss_hot,ff_cold,ss_cold -j 4 --out build/records/model
	FALSPUR_JOBS=$(JOBS) $(PYTHON) -m falspur.model codes doc/figures/width_code.png \
		$(MODEL_RUNS)/tt $(MODEL_RUNS)/ss_hot $(MODEL_RUNS)/ff_cold $(MODEL_RUNS)/ss_cold
	$(PYTHON) -m falspur.model spectrum doc/figures/spectrum_tt.png $(MODEL_RUNS)/tt

# The -10 dB band of 64 transistor pulses at tt, at the code where the model bench took its own
# band, beside the model's band
BAND_RUN := build/records/band/spec/model/tt
band-record: setup layout model
	signoff sim $(CONFIG) model --corner tt --out build/records/band
	$(PYTHON) -m falspur.model band $(BAND_RUN)

# Width against trigger rate (10, 50, 200 and 499.2 MHz) and over a 32-pulse burst at 499.2 MHz
# after 60 ns idle, at every corner, transistors beside the model at the code where the model
# bench took its band
RATE_RUNS := build/records/rate/spec/model
rate-record: setup layout model
	rm -rf build/records/rate
	signoff sim $(CONFIG) model --corner tt,ss_hot,ff_cold,ss_cold -j 4 --out build/records/rate
	FALSPUR_JOBS=$(JOBS) $(PYTHON) -m falspur.burst record doc/figures/width_rate.png \
		$(RATE_RUNS)/tt $(RATE_RUNS)/ss_hot $(RATE_RUNS)/ff_cold $(RATE_RUNS)/ss_cold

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

# The drawn blocks, build/gds/{core,s2d,driver}.gds. The whole circuit simulates the driver's
# extraction with its wire pieces joined and its fingers merged into m copies.
# The kit's PCell library writes and then deletes a preprocessed copy of each module in the
# temporary folder, under a fixed name, so two builds at once (the faults' copies) must not
# share that folder.
PYTHON_EXE ?= $(PYTHON)
PCELL_TMP := $(CURDIR)/build/tmp
layout: setup
	mkdir -p $(PCELL_TMP)
	TMPDIR=$(PCELL_TMP) $(PYTHON_EXE) layout/core.py
	TMPDIR=$(PCELL_TMP) $(PYTHON_EXE) layout/s2d.py
	TMPDIR=$(PCELL_TMP) $(PYTHON_EXE) layout/driver.py
	signoff extract signoff/driver.toml driver
	mkdir -p build/merged
	$(PYTHON) layout/merge.py build/extracted/driver.spice build/merged/driver.spice

layout-figure: layout
	$(PYTHON_EXE) layout/figure.py build/gds/core.gds doc/figures/core_layout.png
	$(PYTHON_EXE) layout/figure.py build/gds/driver.gds doc/figures/driver_layout.png

clean:
	rm -rf build

# Datasheet curves from the extracted core. width-temperature takes its netlist from the tt
# trim folder of pulse-corners, and runs the tt trim alone when that folder is missing.
CURVES := build/curves
CURVE_TRIM := $(CURVES)/trim/spec/trim

# The corners run in one signoff sim, two at a time, because a later run into the same
# --out folder empties it, and the other corners' folders with it. signoff sim exits 1 when
# a row of the trim is missed, so its exit code is not taken, and the plot fails on a corner
# whose run wrote no trace.
pulse-corners: setup
	signoff sim $(CONFIG) trim --corner tt,ss_hot,ff_cold,ss_cold -j 2 --out $(CURVES)/trim || true
	$(PYTHON) -m falspur.curves pulse-corners $(CURVE_TRIM) doc/figures/pulse_corners.png

$(CURVE_TRIM)/tt/cells.spice:
	signoff sim $(CONFIG) trim --corner tt --out $(CURVES)/trim || test -f $@

width-temperature: setup $(CURVE_TRIM)/tt/cells.spice
	$(PYTHON) -m falspur.curves width-temperature $(CURVE_TRIM)/tt $(CURVES)/temperature doc/figures/width_temperature.png

# Jitter estimate of the delay line from .noise at the four corners, two ngspice runs at a time.
# The extracted netlist is copied first, because a new trim run empties its folder. When the
# folder is missing, the tt trim runs into a folder of its own. signoff sim exits 1 when any
# row of the trim is missed, so its exit code is not taken, and a run that wrote no netlist
# fails at the copy.
TRIM_TT := build/signoff/falspur.sim.trim/spec/trim/tt
JITTER := build/jitter
JITTER_CORNERS := tt ss_hot ff_cold ss_cold
jitter: setup
	mkdir -p $(JITTER)
	cp $(TRIM_TT)/cells.spice $(TRIM_TT)/header.spice $(TRIM_TT)/../../../spice/.spiceinit \
		$(JITTER)/ 2> /dev/null || \
		{ signoff sim $(CONFIG) trim --corner tt -j 1 --out $(JITTER)/trim; \
		cp $(JITTER)/trim/spec/trim/tt/cells.spice $(JITTER)/trim/spec/trim/tt/header.spice \
		$(JITTER)/trim/spice/.spiceinit $(JITTER)/; }
	$(PYTHON) -m falspur.jitter resistors $(JITTER)
	printf '%s\n' $(JITTER_CORNERS) | \
		xargs -P 2 -I {} $(PYTHON) -m falspur.jitter corner {} $(JITTER) > /dev/null
	$(PYTHON) -m falspur.jitter table $(JITTER) $(JITTER_CORNERS)
