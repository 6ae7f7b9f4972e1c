# bianco-sine build and verification

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCK := $(PYTHON) -m measure.blockrun

.PHONY: all test pytest signoff osc-tt review-runs lock clean

all: test

# README test command: unit tests, then every sign-off configuration whole
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do echo "== signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

# oscillator at tt with a plot of its start-up and spectrum
osc-tt:
	$(SIGNOFF) sim signoff/bianco_sine.toml osc --corner tt --out build/osc_tt
	$(PYTHON) -m measure.plot build/osc_tt doc/osc_tt.png

# design review runs outside CI, recorded in doc/review_runs.md
review-runs:
	$(PYTHON) -m measure.review doc/review_runs.md

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
