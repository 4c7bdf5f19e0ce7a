# Falspur: main run, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/falspur.toml
TRAIN := build/signoff/falspur.sim.train/spec/train/tt

.PHONY: all setup run test pytest signoff mismatch100 levels startup clean

all: run

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p build && touch $@

# The whole circuit at typical: width, peak and power, and a plot of the pulse
run: setup
	signoff sim $(CONFIG) train --corner tt
	$(PYTHON) -m falspur.plot train $(TRAIN)/train_train.dat doc/figures/pulse_tt.png

test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	cat signoff/pending
	signoff run $(CONFIG)

# Longer runs, recorded under doc/notes
mismatch100: setup
	signoff sim $(CONFIG) mismatch --corner tt --samples 100

levels: setup
	signoff sim $(CONFIG) levels --corner tt --samples 20

# Start-up at the slow cold corner, with a plot of VP
startup: setup
	signoff sim $(CONFIG) startup --corner ss_cold
	$(PYTHON) -m falspur.plot startup build/signoff/falspur.sim.startup/spec/startup/ss_cold/startup.dat doc/figures/startup_ss_cold.png

clean:
	rm -rf build
