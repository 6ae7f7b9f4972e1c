# bianco-sine build and verification

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test pytest signoff osc-tt review-runs crossings robustness lock clean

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

# each block's shortest bench and the oscillator at the crossings, recorded in doc/crossings.md
crossings:
	$(PYTHON) -m measure.crossings doc/crossings.md

# oscillator at tt under 20 more mismatch draws, recorded in doc/robustness.md
SAMPLES ?= 20
SEED ?= 2
robustness:
	$(PYTHON) -m measure.robustness doc/robustness.md --samples $(SAMPLES) --seed $(SEED)

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
