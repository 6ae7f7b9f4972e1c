# bianco-sine build and verification

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

KLAYOUT ?= klayout
KLAYOUT_RUN = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r

.PHONY: all test pytest signoff gds schematic merged rules model cosim layout-png osc-tt logic flow review-runs crossings robustness model-records run-table lock clean

all: test

# README test command: unit tests, the drawn core, its merged extraction and its own rule measures,
# the compiled Verilog-A model and the counter's Icarus image for d_cosim, then every sign-off configuration whole
test: pytest gds schematic merged rules model cosim signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Runs at once. With eight osc runs at once on an 8-core machine each took 1.83 times as long
# as alone, and with four 1.36 times, so the total grows little below eight, while the trim
# bench's runs, which follow one another at each corner, finish sooner: six at most.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$(( n < 6 ? n : 6 )))

signoff: gds schematic merged model cosim
	@for config in $(CONFIGS); do echo "== signoff run -j $(SIGNOFF_JOBS) $$config"; $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config || exit 1; done

# drawn core, rebuilt on every call because it takes seconds
gds:
	mkdir -p build/gds
	$(KLAYOUT_RUN) layout/core.py

# Schematic of the drawn core for signoff/core.toml. Drop the estimated wire loads (every
# plain capacitor in these files) because extraction replaces them and LVS refuses ideal elements.
DRAWN := core transconductor buffer trim_bank
schematic:
	mkdir -p build/schematic
	for cell in $(DRAWN); do grep -v '^[Cc]' circuits/$$cell.spice > build/schematic/$$cell.spice; done

# Core netlist with Magic's fingers merged into one transistor each, as in the schematic.
# The sign-off simulates this netlist because the finger-by-finger one runs 3.7 times slower.
merged: gds schematic
	$(SIGNOFF) extract signoff/core.toml -D extraction= core
	mkdir -p build/merged
	$(PYTHON) layout/merge_fingers.py build/extracted/core.spice build/merged/core.spice

# Verilog-A model for ngspice, loaded through spice.osdi of signoff/bianco_sine.toml
model: build/model/bianco_sine.osdi

build/model/bianco_sine.osdi: model/bianco_sine.va
	mkdir -p build/model
	openvaf $< -o $@

# own measurement of LU.b and the wide-line spacing rules on the drawn core
rules: gds
	$(PYTHON) layout/rules.py build/gds/core.gds

# counter under d_cosim in the counter bench, compiled for Icarus
IVERILOG ?= iverilog
cosim:
	mkdir -p build/counter
	$(IVERILOG) -g2012 -o build/counter/counter_cosim.vvp rtl/sine_counter.sv benches/counter_cosim.sv

layout-png: gds
	$(KLAYOUT_RUN) layout/picture.py

# Nominal oscillator run at tt with a plot of its start-up and spectrum. The lock_from_top row
# runs the osc bench with its own start settings, so set all of them to the deck's defaults,
# which makes both variants one run, and leave out the mismatch samples.
OSC_TSTOP := $(shell sed -n 's/^\.param code=.* tstop=\([^ ]*\).*/\1/p' benches/osc.sp)
OSC_NOMINAL := --at code=22 --at ctl_start=0 --at en_at=10u --at tstop=$(OSC_TSTOP)
# Write the plot before passing on signoff's status, which is non-zero while a
# row that this run reads is missed.
osc-tt: merged model
	$(SIGNOFF) sim signoff/bianco_sine.toml osc --corner tt --samples 0 $(OSC_NOMINAL) -j 1 --out build/osc_tt; \
	status=$$?; \
	$(PYTHON) -m measure.plot build/osc_tt doc/osc_tt.png || exit 1; \
	exit $$status

# counter's Icarus benches in build/icarus, and its stock OpenROAD flow in build/orfs
logic:
	$(PYTHON) -m measure.logic

flow:
	$(PYTHON) -m measure.flow

# design review runs outside CI, recorded in doc/review_runs.md
review-runs: model
	$(PYTHON) -m measure.review doc/review_runs.md

# each block's shortest bench and the oscillator at the crossings, recorded in doc/crossings.md
crossings: model
	$(PYTHON) -m measure.crossings doc/crossings.md $(JOBS)

# oscillator at tt under 20 more mismatch draws, recorded in doc/robustness.md
SAMPLES ?= 20
SEED ?= 2
JOBS ?= 2
robustness: model
	$(PYTHON) -m measure.robustness doc/robustness.md --samples $(SAMPLES) --seed $(SEED) --jobs $(JOBS)

# the model's trim codes over temperature and supply, and its frequency and amplitude over
# temperature, recorded in doc/model_records.md with plots of frequency against code and temperature
RECORDS_RUN := build/model_records/spec/model_records/tt
model-records: model
	$(SIGNOFF) sim signoff/bianco_sine.toml model_records --corner tt --samples 0 --out build/model_records; \
	status=$$?; \
	cp $(RECORDS_RUN)/model_records.md doc/model_records.md && cp $(RECORDS_RUN)/model_codes.png doc/model_codes.png && \
	cp $(RECORDS_RUN)/model_temperature.png doc/model_temperature.png || exit 1; \
	exit $$status

# run count and CPU minutes of every bench in the last sign-off runs, recorded in doc/run_table.md
run-table:
	$(PYTHON) -m measure.runtable doc/run_table.md $(patsubst signoff/%.toml,build/signoff/%,$(CONFIGS))

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
