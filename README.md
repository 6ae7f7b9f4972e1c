# bianco-sine

bianco-sine is a 100 kHz sine excitation source for impedance and capacitive sensor chips on IHP SG13G2. It holds a regulated 400 mV peak at its buffered output (1.80 V DC) into 10 pF and 100 kOhm, from 3.0 to 3.6 V and from -40 to 125 C, using sg13_hv devices only. The oscillator is the single-resistance-controlled oscillator of "New VD-DIBA-Based Single-Resistance-Controlled Sinusoidal Oscillator" (Circuits and Systems, 2016), Section 2: one VD-DIBA with two capacitors and two resistors. The VD-DIBA's gm alone sets the condition of oscillation, and R2 alone sets the frequency, so a 6-bit code on R2 trims the frequency without touching the amplitude loop.

## Block diagram

```
            vref ──┬──────────────────────────────────┐
                   R1a 97.8k                          │ crest and trough replicas
                   │                                  │
   vss ── R1b 440k ┴── z ──┬── buffer ── out ─────────┼── crest, trough ──┐
                           │   out = vmid + z - vmid  │                   │
                C1 20p ────┤                          ├── comparator ── level-down ── sq (vddd) ── sine_counter ── done, count[15:0]
                           n ── R2 trim bank ─────────┤                                                  │
                C2 20p ────┘                          │                                         tclk, rst_n, start
                 │         transconductor gm ─────────┘   gm steering <── PI integrator
                vss        in+ = out, in- = n, into z
```

The Verilog-A model (model/bianco_sine.va) holds the same blocks as equations, with the parameters that the model bench takes from block runs of the extracted core and the schematics at each corner (doc/model.md).

The transconductor drives z from the difference of out and n. The buffer is a differential difference amplifier whose two degenerated input pairs take (z, vmid) and (out, vmid), so out follows z. R1 is a Thevenin pair from vref, which puts z and out at 0.818 vref. The amplitude loop holds the peak-to-peak swing of out at 0.364 vref, so the amplitude is 0.182 vref = 400 mV at vref = 2.20 V whatever out's DC level. An NMOS source follower holds the crest of out (pk) and a PMOS follower its trough (pkn), each with a replica follower on vref or on a 14/22 tap of it, and a PI integrator compares pk - pkn with the replicas' difference and steers the transconductor's gm through weak-inversion current-steering pairs. With en low every bias current is off and out rests at vss. After en the bias block holds the transconductor off until out has settled at its DC level, and the integrator's start scheme then grows the sine from below its settled amplitude (doc/amplitude_loop.md). A comparator squares the sine, and an sg13_hv inverter on the 1.2 V rail hands it to the reciprocal counter of the test mode, which counts the 10 MHz tclk over 64 periods of sq on sg13g2_stdcell (doc/counter.md).

## Ports

| Pin | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| vddd | supply | 1.2 V +-10% | level-down inverter |
| ibias | input | 10 uA into the pin | bias current from the host |
| vref | input | 2.20 V from at most 100 Ohm | amplitude reference, the amplitude is 0.182 vref |
| en | input | vdd logic | enable; low powers the IP down, and start-up is timed from its rising edge |
| t0 to t5 | input | vdd logic | trim code, 1 puts a segment of R2 in series |
| out | output | 1.80 V +- 0.40 V | sine into 10 pF and 100 kOhm, both to vss |
| sq | output | vddd logic | squared sine, high while out is above its mid level |

The test mode's reciprocal counter adds tclk, rst_n, start, done and count[15:0], all on vddd (doc/counter.md).

## Results

The figures come from one whole run of .ci/run on a clean clone of revision d18b0f9, which ran `signoff run` on signoff/bianco_sine.toml and signoff/core.toml. The corners are the specification's: tt (3.3 V, 27 C), slow (ss with wcs passives, 3.0 V, -40 C) and fast (ff with bcs passives, 3.6 V, 125 C). The oscillator's benches simulate the core (transconductor, buffer, trim bank, C1, C2, R1 and the vmid divider) from its drawn layout, extracted by Magic with its fingers merged into one transistor each, and every other block from its schematic with estimated wire loads. This is the view called "extracted core" below. signoff prints "on the schematic" for these rows, because the project writes the core's netlist from Magic's. The block rows of the second table come from the block benches on the schematics. The verdict was SIGNOFF OPEN for the oscillator, with every failing item in signoff/pending, and SIGNOFF PASS for the drawn core (DRC, LVS, extraction, its DC row and its planted layout fault). The three planted faults of the oscillator's configuration were caught: the buffer's compensation on the Miller node (buffer_stability), a trim switch across two segments (model_trim_step) and a counter that counts 63 periods (logic_bench).

| Row | Limit | tt | slow | fast | View | Status |
|---|---|---|---|---|---|---|
| function_typical, envelope ripple | at most 1% | 0.14% | | | extracted core | met |
| function, envelope ripple | at most 1% | 0.14% | 0.37% | 0.019% | extracted core | met |
| amplitude | 360 to 440 mV | 403.7 mV | 407.3 mV | 397.3 mV | extracted core | met |
| amplitude_mismatch, 10 samples at tt | 360 to 440 mV | 399.7 to 408.1 mV | | | extracted core | met |
| thd | at most 2% | 0.28% | 0.34% | 0.31% | extracted core | met, stretch 1% met |
| startup | at most 2 ms | 0.42 ms | 0.54 ms | 0.19 ms | extracted core | met |
| startup_overshoot | at most 10% | 0% | 0% | 0% | extracted core | met |
| supply_current | at most 200 uA | 149.8 uA | | | extracted core | met |
| off_current, vdd current with en low | at most 5 uA | 0.32 uA | 0.18 uA | 0.71 uA | extracted core | met |
| out_dc_level, mean of out | 1.7 to 1.9 V | 1.801 V | 1.801 V | 1.801 V | extracted core | met |
| out_dc_level_mismatch, 10 samples at tt | 1.7 to 1.9 V | 1.785 to 1.814 V | | | extracted core | met |
| peak_to_peak_regulation, amplitude change for +-20 mV of out's level at the detector | within 2 mV | 0.36 mV | | | extracted core | met |
| freq_trimmed, trimmed at 27 C and 3.3 V | at most 1.5% | 0.14% (code 14) | 0.33% (code 1) | 0.093% (code 35) | extracted core | met |
| drift | at most 6% | 2.47% | 2.49% | 2.58% | extracted core | met, stretch 3% met |
| buffer_stability | at least 45 deg | 64.5 deg | 79.6 deg | 49.3 deg | schematic | met |
| integrator_stability | at least 45 deg | 90.6 deg | 94.5 deg | 86.5 deg | schematic | met |
| model_agreement, model against transistors at code 22 | at most 2% | 0.032% | 0.0082% | 0.20% | model, extracted core | met |
| model_trim_step, largest step between codes | 0 to 2% | 1.84% | 1.80% | 1.84% | model | met |
| counter_accuracy, counter against out at code 32 | at most 0.5% | 0.0039% | 0.0099% | 0.0068% | extracted core, counter RTL in Icarus | met |
| logic_bench, failed checks | 0 | 0 | | | RTL in Icarus | met |
| logic_reset, unknown outputs | 0 | 0 | | | RTL in Icarus | met |
| flow_setup_slack, worst of the slow and fast Liberty corners | at least 0 ns | 78.806 ns | | | routed counter | met |
| flow_hold_slack, worst of the slow and fast Liberty corners | at least 0 ns | 0.095 ns | | | routed counter | met |
| flow_violations, DRC markers and antenna nets | 0 | 0 | | | routed counter | met |
| lock_from_top, settling | at most 2 ms | 0.85 ms | 0.84 ms | 0.40 ms | extracted core | met |
| lock_control_level, gm control | 0.5 to 2.5 V | 1.120 V | 1.181 V | 1.023 V | extracted core | met |

| Block row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| transconductor_dm_stability | at least 45 deg | 70.1 deg | 66.6 deg | 74.2 deg | met |
| transconductor_cm_stability | at least 45 deg | 56.9 deg | 54.4 deg | 49.0 deg | met |
| transconductor_gm_phase, at 100 kHz | at least -1 deg | -0.91 deg | -0.81 deg | -1.18 deg | not met at fast |
| transconductor_thd, worst gm setting | at most 0.5% | 0.68% | 0.96% | 0.56% | not met |
| transconductor_gm_high | at least 62.5 uS | 58.1 uS | 56.3 uS | 59.2 uS | not met |
| buffer_bandwidth | at least 7 MHz (10 MHz at tt) | 19.5 MHz | 7.15 MHz | 16.5 MHz | met |
| buffer_offset_mismatch, mean + 3 sigma, moves out's DC level only | within 8 mV | 21.6 mV | | | not met |
| gm_offset_mismatch, mean + 3 sigma, moves out's DC level only | within 10 mV | 28.0 mV | | | not met |
| integrator_balance, amplitude error at zero current into vg | within 5 mV | 0.48 mV | 0.27 mV | 1.59 mV | met |
| attack_margin | at least 20 mV | 94.4 mV | 75.1 mV | 122.6 mV | met |

The counter's rows are judged at tt alone, because they do not depend on an analog corner. The counter bench runs the counter's RTL in Icarus under ngspice's d_cosim on the oscillator's sq, and read 7606, 9020 and 6400 counts at code 32 (84.144, 70.953 and 100.000 kHz at tt, slow and fast). doc/counter.md describes the counter, its testbenches and its flow, and doc/counter_bench.md the counter bench with a worked example of the trim procedure. The model bench runs the transistor oscillator and the Verilog-A model at code 22 (91.70 against 91.73 kHz at tt, 77.31 against 77.30 kHz at slow and 108.90 against 109.13 kHz at fast), and doc/model.md splits the frequency shift from the passives' 99.75 kHz at tt into its terms.

With en low the IP draws under 1 uA from vdd and out rests at vss. After en the bias block holds the transconductor off until out has settled at its DC level, and the sine then grows from below its settled amplitude, with no cycle above it at any corner or in any of the ten mismatch samples. The plot below is the tt run of the same clean-clone run, written by measure/plot.py from its kept waveform.

![Start-up and settled spectrum at tt](doc/osc_tt.png)

The whole CI run took 4627 s on an 8-core machine, over the 30 minutes that CI aims at (doc/run_table.md, signoff/pending): the spec check 3711 s, the planted faults 860 s and the drawn core's configuration under a minute. On the same machine the clean-clone run of revision da7f96d, before the whole-chip decks took trtol=3 after the start, took 8678 s, and its spec check alone 7438 s. The datasheet (doc/datasheet.md) gives the pins, the conditions of use, the electrical characteristics of this run, the trim procedure and the main curves. The amplitude loop's offset terms and lock figures are described in doc/amplitude_loop.md, the drawn core in doc/core_layout.md, and the failures met on the way in doc/failures.md.

## Use

Build the drawn core, its schematic and merged extraction and the model, run the oscillator once at tt, and write a plot of its start-up and spectrum to doc/osc_tt.png:

    make osc-tt

The target runs the osc bench's nominal variant alone, without mismatch samples or the lock-from-the-top start, as one ngspice run. On a clean clone of revision 1097caf it took 485 s on a machine shared with other runs, almost all of it the ngspice run, and exited 0 with 403.55 mV, THD 0.314% and 91.70 kHz on the extracted core. The target exits non-zero while a row that the run reads is missed, after it has written the plot.

Build the drawn core into build/gds/core.gds, the schematics that its LVS reads into build/schematic/ and its merged extraction into build/merged/, measure LU.b and the wide-line spacing rules on the core, and run its sign-off (doc/core_layout.md):

    make gds schematic merged rules
    signoff run signoff/core.toml

Compile the Verilog-A model (model/bianco_sine.va) into build/model/bianco_sine.osdi, which every ngspice run of the sign-off loads:

    make model

Compile the counter and its d_cosim wrapper for the counter bench into build/counter/ (Icarus Verilog, `iverilog` on the path):

    make cosim

Run the tests, which is the project's test command (pytest, the drawn core, its merged extraction and its rule measures, the model, the counter's Icarus image, then `signoff run` on every configuration in signoff/):

    make test

Run the counter's two Icarus testbenches into build/icarus, or its stock OpenROAD flow into build/orfs (doc/counter.md):

    make logic
    make flow

The sign-off command `signoff` is a tool that this project needs; it is installed on the design machine and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in signoff/pending.

Every bench is a `[[bench]]` of signoff/bianco_sine.toml, the block benches under benches/blocks/ too, so you run any of them at any corner with `signoff sim`. Add `--samples 0` to leave out the mismatch samples:

    signoff sim signoff/bianco_sine.toml transconductor_thd buffer_ac --corner tt,slow,fast --samples 0 -j 2

`signoff run` runs a bench only where a row reads it. Every block bench but buffer_dc carries rows from the block budgets of the architecture, and CI holds them at the three corners. The block benches take about 100 s of CPU at each corner.

The osc bench takes its run settings as parameters, which `--at` sets:

| Parameter | Default | Use |
|---|---|---|
| code | 22 | trim code, bit 0 on t0 |
| en_at | 10u | time of the rising edge of en |
| vref_delay | 0 | vref rises this long after en; 0 holds it at 2.2 V from the start |
| ctl_start | 0 | gm control level at the start, set by an initial condition with the preset already released (use it with en_at=1n); 0 leaves the integrator's own preset |
| tstop | 1.3m | end of the transient |

The whole-chip decks (osc, osc_shift and counter, and through the osc deck the trim and model benches) bound the step at 100 ns and run their start at the option set's trtol=0.3, so that the truncation error test follows every logic edge of enable. From 60 us after en (the `.csparam` line loose_at) they take trtol=3 (loose_trtol; 1 in the counter deck, the most that ngspice allows beside XSPICE devices), when the comparator's output inverters, which slew through 1 MOhm, are the only edges left. This halves the time points of a settled cycle (doc/failures.md, "Whole-chip runs at looser step control after the start").

Every row that reads the osc bench runs it with that row's settings, so the lock_from_top rows add a second run that starts from the top of the gm range. To run one variant alone, give every start setting. For example, the oscillator at the middle code at the slow corner:

    signoff sim signoff/bianco_sine.toml osc --corner slow --samples 0 --at code=32 --at ctl_start=0 --at en_at=10u --at tstop=1.3m

The trim bench runs the same deck through signoff's header and cells, one ngspice run at a time, three runs a corner. The search run starts at the middle code and runs for 0.6 ms, and the bench, which drives that ngspice run command by command through its pipe, then steps the trim pins to the computed code c and after that to the neighbour of c on the far side of 100 kHz. One run at each of -40 and 125 C then holds the chosen code, takes its first window up to 0.7 ms, and steps the supply from 3.0 to 3.6 V. Each segment after a step waits 0.1 ms after a code step or 0.3 ms after a supply step, and each frequency is taken over the last 20 cycles before the next step. The bench prints the gm control's slope over each of these windows beside the frequency (codeN_ctl_slope_v_per_ms, hold_..._ctl_slope_v_per_ms).

The benches that CI runs at length, with their run lengths and the longest sign-off run of each in the clean-clone run of revision d18b0f9 (six runs at once on an 8-core machine, doc/run_table.md):

| Bench | Runs in CI | Run length | Longest sign-off run |
|---|---|---|---|
| osc | 16: tt, slow and fast, the lock_from_top start at each, and ten mismatch samples at tt | 1.3 ms | 11.9 minutes |
| trim | 9, three at each corner | 1.29 ms for the search, then 1.25 ms for each hold run | 27.6 minutes for a corner's three runs |
| counter | 3 | until done rises, 1.17 ms at tt, at most 1.5 ms | 12.6 minutes |
| peak_to_peak | 3 at tt, one after the other in one worker | 1.0 ms each | 22.9 minutes for the three |
| model | 21, seven at each corner | the model's block and Verilog-A runs, then the transistor oscillator to 0.6 ms, one at a time | 8.3 minutes |

In that run the benches took 349 CPU minutes in all (osc 147.1, trim 79.8, counter 35.3, peak_to_peak 22.9, model 21.2 and the block benches about 42), each within half of its time-out. The counter deck runs at trtol=1 after the start, against 3 in the osc deck.

Four records are made outside CI, each by a make target that runs `signoff sim` and writes its record with the git revision that it ran on. Rerun them after a change to the circuits, and commit the new record:

| Target | Runs | Record |
|---|---|---|
| `make review-runs` | the runs that the design review asked for | doc/review_runs.md |
| `make crossings` | each block's shortest bench, the stability bench and the osc bench with both of its variants at the sixteen crossings of benches/crossings.toml (ss and ff with wcs and bcs passives, -40 and 125 C, 3.0 and 3.6 V), `JOBS` crossings at a time (two by default) | doc/crossings.md |
| `make robustness` | the osc bench at tt under 20 mismatch draws of seed 2, which CI does not make (`SAMPLES=4` for fewer, `JOBS=4` for four runs at a time) | doc/robustness.md |
| `make model-records` | the Verilog-A model at tt with its block runs at three temperatures and three supplies, all 64 codes, and its frequency and amplitude at code 14 at eight temperatures | doc/model_records.md, doc/model_codes.png, doc/model_temperature.png |

Each target exits non-zero when a run stops or a row is missed, after it has written its record. The crossing and robustness records ran on revision 8ce0242, four crossings and four draws at a time beside each other on 8 cores. All twenty draws completed (397.3 to 408.3 mV, no overshoot). At the crossings the osc rows were met everywhere (395.9 to 408.0 mV, start-up overshoot 6.6% at most), but the lock_from_top case stopped at the four crossings with ff transistors at -40 C, three of them before the step control loosens, and the integrator bench found no loop crossover at two crossings (doc/failures.md, signoff/pending). The transconductor and trim bank rows that some crossings miss are listed in signoff/pending. Run `make crossings` with at most as many JOBS as there are cores, because the osc bench's 30-minute limit ends runs that wait for a core. The model records ran on e5d4c94. The review runs record is from an earlier revision and is stale.

After a sign-off run, `make run-table` writes each bench's run count and CPU minutes to doc/run_table.md; .ci/run prints the same table.

The datasheet's table of electrical characteristics is written from a sign-off run's values, between the two markers in doc/datasheet.md. Name the run in the last argument:

    python3 -m measure.datasheet doc/datasheet.md build/signoff/bianco_sine/spec/values.csv "the sign-off run of revision X"

## Trim

The production tester reads the frequency at the middle code 32, computes the code c = round(59.72 (f32 / 100 kHz)^2 - 27.72), and then measures codes c - 1, c and c + 1 and keeps the closest. The formula follows from R2 = 44 kOhm + code x 1.587 kOhm with f proportional to 1/sqrt(R2). The trim bench in signoff/bianco_sine.toml reaches the same code at 27 C and 3.3 V with one read fewer: the frequency falls as the code rises (the model_trim_step row holds every step above zero), so of c - 1, c and c + 1 the closest is c or the neighbour on the far side of 100 kHz from c, and the bench reads only those two. It then holds the code at -40 and 125 C and at 3.0 and 3.6 V for the drift.

## Files

| Folder | Content |
|---|---|
| circuits/ | one SPICE subcircuit per block, and the core and top levels |
| benches/ | the benches (osc, counter with its d_cosim wrapper, stability, block benches in benches/blocks/, the model's block decks and Verilog-A oscillator in benches/model/, the counter's Icarus testbenches in benches/logic/) and the crossing configuration |
| model/ | the Verilog-A model of the oscillator for OpenVAF |
| measure/ | waveform measurements, the trim search, the model bench, the counter bench's figures, plots, the scripts behind the records, and the scripts that run the counter's testbenches and flow |
| rtl/ | the test mode's reciprocal counter in SystemVerilog |
| flow/ | the stock OpenROAD flow's configuration, constraints, tracks and timing report for the counter |
| layout/ | the klayout.db script of the drawn core, its picture, the measures of two layout rules, and the finger merge of its extraction |
| signoff/ | the sign-off configurations of the oscillator and the drawn core, the locked limits and the list of open items |
| tests/ | pytest tests of the measurements, the rule measures and the finger merge, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet, design review, the amplitude loop and its offset terms, the model, failures met on the way, the drawn core, the counter, the counter bench and the worked trim example, and the records of the review, crossing, robustness and model runs |

The Python scripts use numpy, pytest, matplotlib and the klayout module (requirements.txt). The specification also names scipy, which no script needs yet, so it is not installed.
