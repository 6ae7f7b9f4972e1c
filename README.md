# bianco-sine

bianco-sine is a 100 kHz sine excitation source for impedance and capacitive sensor chips on IHP SG13G2. It holds a regulated 400 mV peak at its buffered output (1.80 V DC) into 10 pF and 100 kOhm, from 3.0 to 3.6 V and from -40 to 125 C, using sg13_hv devices only. The oscillator is the single-resistance-controlled oscillator of "New VD-DIBA-Based Single-Resistance-Controlled Sinusoidal Oscillator" (Circuits and Systems, 2016), Section 2: one VD-DIBA with two capacitors and two resistors. The VD-DIBA's gm alone sets the condition of oscillation, and R2 alone sets the frequency, so a 6-bit code on R2 trims the frequency without touching the amplitude loop.

## Block diagram

```
            vref ──┬──────────────────────────────────┐
                   R1a 97.8k                          │ replica follower
                   │                                  │
   vss ── R1b 440k ┴── z ──┬── buffer ── out ─────────┼── peak detector ──┐
                           │   out = vmid + z - vmid  │                   │
                C1 20p ────┤                          ├── comparator ── level-down ── sq (vddd)
                           n ── R2 trim bank ─────────┤
                C2 20p ────┘                          │
                 │         transconductor gm ─────────┘   gm steering <── PI integrator
                vss        in+ = out, in- = n, into z
```

The transconductor drives z from the difference of out and n. The buffer is a differential difference amplifier whose two degenerated input pairs take (z, vmid) and (out, vmid), so out follows z. R1 is a Thevenin pair from vref, which puts z and out at 0.818 vref. The amplitude loop drives the positive peak of out to vref, so the amplitude is 0.182 vref = 400 mV at vref = 2.20 V. A source-follower peak detector with a replica follower on vref feeds a PI integrator, whose output steers the transconductor's gm through weak-inversion current-steering pairs. A comparator squares the sine, and an sg13_hv inverter on the 1.2 V rail hands it to the counter's logic.

## Ports

| Pin | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| vddd | supply | 1.2 V +-10% | level-down inverter |
| ibias | input | 10 uA into the pin | bias current from the host |
| vref | input | 2.20 V from at most 100 Ohm | amplitude reference, peak level of out |
| en | input | vdd logic | enable; start-up is timed from its rising edge |
| t0 to t5 | input | vdd logic | trim code, 1 puts a segment of R2 in series |
| out | output | 1.80 V +- 0.40 V | sine into 10 pF and 100 kOhm, both to vss |
| sq | output | vddd logic | squared sine, high while out is above its mid level |

## Results

The table's figures come from `signoff run signoff/bianco_sine.toml` on the schematic view (transistors of the kit with estimated wire loads), at the specification's corners: tt (3.3 V, 27 C), slow (ss with wcs passives, 3.0 V, -40 C) and fast (ff with bcs passives, 3.6 V, 125 C). The core is drawn and passes DRC, LVS and extraction in its own configuration, signoff/core.toml (doc/core_layout.md). signoff/bianco_sine.toml now simulates the core from its extracted layout, with Magic's fingers merged, and every other block from its schematic. The table was made before that change, so every figure in it comes from the schematic. The model does not exist yet. Rows that are not met, or not built, are listed in signoff/pending.

| Row | Limit | tt | slow | fast | View | Status |
|---|---|---|---|---|---|---|
| function_typical, envelope ripple | at most 1% | 0.0040% | | | schematic | met |
| function, envelope ripple | at most 1% | 0.0040% | 0.0035% | 0.0016% | schematic | met |
| amplitude | 360 to 440 mV | 405.4 mV | 408.6 mV | 401.4 mV | schematic | met |
| amplitude_mismatch, 10 samples at tt | 360 to 440 mV | 403.8 to 459.5 mV (9 runs) | | | schematic | not met; one sample stopped |
| thd | at most 2% | 0.51% | 0.66% | 0.42% | schematic (the row asks for the extracted core) | met on the schematic |
| startup | at most 2 ms | 0.001 ms | 0.096 ms | 0.001 ms | schematic | met |
| supply_current | at most 200 uA | 134.1 uA | | | schematic | met |
| freq_trimmed | at most 1.5% | 0.39% (code 15) | 0.44% (code 2) | 0.08% (code 36), void | schematic | open: a fast hold run stopped, so the fast figures do not count |
| drift | at most 6% | 2.75% | 2.66% | not measured | schematic (the row asks for the extracted core) | open |
| buffer_stability | at least 45 deg | 48.6 deg | 54.4 deg | 40.3 deg | schematic | not met at fast |
| integrator_stability | at least 45 deg | 96.6 deg | 100.5 deg | 91.9 deg | schematic | met |
| model_agreement, model_trim_step | | | | | model | not built |
| counter_accuracy, logic_bench, logic_reset, flow rows | | | | | | not built |

![Start-up and settled spectrum at tt](doc/osc_tt.png)

The plot shows the osc bench at tt on the schematic, from the same sign-off run. The start-up figure is small because the bias's turn-on kicks the sine to about 600 mV within 10 us of en, which is above 90% of the final amplitude. The sine then settles to within 5% of its final amplitude in 0.72 ms at tt, 0.44 ms at slow and 0.98 ms at fast (settling_ms of the osc bench). The untrimmed frequency at code 22 is 92.5 kHz at tt, 78.1 kHz at slow and 109.7 kHz at fast, so the trim covers the process spread with codes 2 (slow) to 36 (fast). The buffer's closed-loop bandwidth fb is 15.0, 15.8 and 13.0 MHz at tt, slow and fast (stability bench).

The table is from one whole `signoff run signoff/bianco_sine.toml` through .ci/run on a clean clone of revision f5737ea (schematic view; verdict SIGNOFF OPEN, 1537 s on 8 cores). The transconductor, the buffer, the bias and the comparator have changed since (doc/failures.md). The osc bench has since taken its run settings as parameters with the same defaults, and the block benches have joined the configuration with rows of their own, and no whole run has been made on that revision yet. The same run on the next revision gave the same verdict in 1576 s. The CI log of each landing prints the current verdict. The runs that the design review asked for outside CI are recorded, failures too, in doc/review_runs.md.

### Loop stability and gm phase

The buffer's output stage and the transconductor's input loops have changed since that run. Their rows come from `signoff sim signoff/bianco_sine.toml stability transconductor_gm transconductor_thd buffer_ac buffer_thd --corner tt,slow,fast --samples 0` on the schematic of this revision, and no whole run has been made with them yet.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| buffer_stability | at least 45 deg | 64.5 deg | 79.6 deg | 49.3 deg | met |
| transconductor_dm_stability, differential | at least 45 deg | 70.1 deg | 66.6 deg | 74.1 deg | met |
| transconductor_cm_stability, common mode | at least 45 deg | 56.9 deg | 54.5 deg | 49.1 deg | met |
| transconductor_ref_stability, vmid buffer | at least 45 deg | 74.9 deg | 68.7 deg | 87.0 deg | met |
| transconductor_gm_phase, at 100 kHz | at least -1 deg | -0.91 deg | -0.81 deg | -1.18 deg | not met at fast |
| buffer_bandwidth | at least 7 MHz (10 MHz at tt) | 19.5 MHz | 7.15 MHz | 16.5 MHz | met |
| transconductor_thd | at most 0.5% | 0.68% | 0.96% | 0.56% | not met, as before |
| transconductor_thd_nominal | at most 0.5% | 0.15% | 0.20% | 0.23% | met |
| transconductor_rout | at least 10 MOhm | 15.1 MOhm | 11.8 MOhm | 16.8 MOhm | met |

The stability bench breaks each loop at its feedback gate, which transconductor_core and buffer_core bring out as sense pins, and combines a voltage and a current injection there. The transconductor's two input loops are probed together, once for a differential and once for a common-mode signal. Before the change the common-mode margin was 25.5, 33.1 and 18.4 deg and the gm phase -1.64, -1.43 and -2.15 deg (the same benches on the previous sizes). With the smaller lag the osc bench at tt runs at 93.65 kHz at code 22 instead of 92.54 kHz, with 405.3 mV, 0.50% THD and 155.5 uA of supply current. The other corners of the osc bench have not been run with these circuits.

### Extracted core

One osc run at tt has been made with the core simulated from its extracted layout, on revision ae2d5a4 (`signoff sim signoff/bianco_sine.toml osc --corner tt --samples 0`). The same deck ran beside it on the schematic view, from a copy of the configuration that lists the core's blocks in place of the core, so both ran under the same machine load. The schematic run stopped with timestep too small at 2.350 ms at node t0 (doc/failures.md), so its figures below are measured on its record up to the stop and count for no row. The slow and fast corners, the mismatch samples, the trim bench and a whole sign-off run have not been run on the extracted core.

| Figure at tt | Schematic, stopped at 2.350 ms | Extracted core |
|---|---|---|
| frequency at code 22 | 93.64 kHz | 91.72 kHz |
| amplitude | 405.4 mV | 404.3 mV |
| THD | 0.494% | 0.344% |
| envelope ripple | 0.0107% | 0.0086% |
| settling to within 5% | 0.77 ms | 0.83 ms |
| mean vdd current, settled | 151.8 uA | 151.8 uA |
| vdd current before en | 98.3 uA | 98.3 uA |
| out before en | 1.801 V | 1.801 V |
| wall time, one ngspice thread | 342 s to the stop | 534 s |

The frequency is 2.1% lower on the extracted core, where z and n carry several times their estimated wire load (doc/core_layout.md, section Parasitics). The trim search has not been run on it yet. The vdd current before en flows in the buffer and its bias reference, which en does not switch, so that out waits at its DC level. It rose from 78 uA to 98 uA when the buffer's output sink went from 20 uA to 40 uA. The osc bench takes about 1.5 times as long on the extracted core, so the whole sign-off run may no longer fit in CI's 30 minutes. On the previous sizes (revision 13131a1) the same pair of runs gave 92.52 against 90.34 kHz, both ran to the end, and they took 345 s against 565 s.

On revision b99e064, whose comparator holds MIM capacitors on its decision pair, the same pair of runs came out the other way round. The schematic run completed (93.64 kHz, 405.4 mV, THD 0.493%, 151.7 uA, 363 s), and the run on the extracted core stopped with timestep too small at 0.195 ms, at the edge from the comparator's stage into its first inverter (doc/failures.md). So no run on the extracted core of the latest revision has reached the end yet.

The stability bench runs the transconductor, the buffer and the trim bank from their schematics, because the extracted core has no place to break their loops. On revision b99e064 it gives 64.5, 70.1, 56.9 and 74.9 deg at tt for the buffer and the transconductor's differential, common-mode and vmid loops (`signoff sim signoff/bianco_sine.toml stability --corner tt --samples 0`).

## Use

Run the oscillator at tt and write a plot of its start-up and spectrum to doc/osc_tt.png:

    make osc-tt

Build the drawn core into build/gds/core.gds, the schematics that its LVS reads into build/schematic/ and its merged extraction into build/merged/, measure LU.b and the wide-line spacing rules on the core, and run its sign-off (doc/core_layout.md):

    make gds schematic merged rules
    signoff run signoff/core.toml

Run the tests, which is the project's test command (pytest, the drawn core, its merged extraction and its rule measures, then `signoff run` on every configuration in signoff/):

    make test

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
| tstop | 1.6m | end of the transient |

For example, the oscillator at the middle code at the slow corner:

    signoff sim signoff/bianco_sine.toml osc --corner slow --samples 0 --at code=32

The trim bench runs the same deck through signoff's header and cells with these parameters set. TRIM_JOBS caps its parallel ngspice runs (4 by default).

Three records are made outside CI, each by a make target that runs `signoff sim` two runs at a time and writes its record with the git revision that it ran on. Rerun them after a change to the circuits, and commit the new record:

| Target | Runs | Record |
|---|---|---|
| `make review-runs` | the runs that the design review asked for | doc/review_runs.md |
| `make crossings` | each block's shortest bench, the stability bench and the osc bench at the crossings of benches/crossings.toml | doc/crossings.md |
| `make robustness` | the osc bench at tt under 20 mismatch draws of seed 2, which CI does not make (`SAMPLES=4` for fewer) | doc/robustness.md |

Each target exits non-zero when a run stops or a row is missed, after it has written its record.

## Trim

The production tester reads the frequency at the middle code 32, computes the code c = round(59.72 (f32 / 100 kHz)^2 - 27.72), and then measures codes c - 1, c and c + 1 and keeps the closest. The formula follows from R2 = 44 kOhm + code x 1.587 kOhm with f proportional to 1/sqrt(R2). The trim bench in signoff/bianco_sine.toml does exactly this at 27 C and 3.3 V, and then holds the code at -40 and 125 C and at 3.0 and 3.6 V for the drift.

## Files

| Folder | Content |
|---|---|
| circuits/ | one SPICE subcircuit per block, and the core and top levels |
| benches/ | the benches (osc, stability, block benches in benches/blocks/) and the crossing configuration |
| measure/ | waveform measurements, the trim search, plots, and the scripts behind the records |
| layout/ | the klayout.db script of the drawn core, its picture, the measures of two layout rules, and the finger merge of its extraction |
| signoff/ | the sign-off configurations of the oscillator and the drawn core, the locked limits and the list of open items |
| tests/ | pytest tests of the measurements, the rule measures and the finger merge, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | design review, the amplitude loop and its offset terms, failures met on the way, the drawn core, and the records of the review, crossing and robustness runs |

The Python scripts use numpy, pytest, matplotlib and the klayout module (requirements.txt). The specification also names scipy, which no script needs yet, so it is not installed.
