# Falspur: main run, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/falspur.toml
TRAIN := build/signoff/falspur.sim.train/spec/train/tt

.PHONY: all setup run test pytest signoff mismatch100 levels crossings cputime clean

all: run

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p build && touch $@

# The whole circuit at typical: width, peak and power, and a plot of the pulse
run: setup
	signoff sim $(CONFIG) train --corner tt
	$(PYTHON) -m falspur.plot $(TRAIN)/train_train.dat doc/figures/pulse_tt.png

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

clean:
	rm -rf build
