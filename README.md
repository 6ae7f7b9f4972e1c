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

Figures come from `signoff run signoff/bianco_sine.toml` on the schematic view (transistors of the kit with estimated wire loads), at the specification's corners: tt (3.3 V, 27 C), slow (ss with wcs passives, 3.0 V, -40 C) and fast (ff with bcs passives, 3.6 V, 125 C). No layout exists yet, so no figure comes from an extracted layout, and the model does not exist yet. Rows that are not met, or not built, are listed in signoff/pending.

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

The table is from one whole `signoff run signoff/bianco_sine.toml` through .ci/run on a clean clone of revision f5737ea, whose circuits, benches and configuration are unchanged since (schematic view; verdict SIGNOFF OPEN, 1537 s on 8 cores). The same run on the next revision gave the same verdict in 1576 s. The CI log of each landing prints the current verdict. The runs that the design review asked for outside CI are recorded, failures too, in doc/review_runs.md.

## Use

Run the oscillator at tt and write a plot of its start-up and spectrum to doc/osc_tt.png:

    make osc-tt

Run the tests, which is the project's test command (pytest, then `signoff run` on every configuration in signoff/):

    make test

The sign-off command `signoff` is a tool that this project needs; it is installed on the design machine and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in signoff/pending.

The runs that the design review asked for outside CI are `make review-runs`, which writes doc/review_runs.md.

## Trim

The production tester reads the frequency at the middle code 32, computes the code c = round(59.72 (f32 / 100 kHz)^2 - 27.72), and then measures codes c - 1, c and c + 1 and keeps the closest. The formula follows from R2 = 44 kOhm + code x 1.587 kOhm with f proportional to 1/sqrt(R2). The trim bench in signoff/bianco_sine.toml does exactly this at 27 C and 3.3 V, and then holds the code at -40 and 125 C and at 3.0 and 3.6 V for the drift.

## Files

| Folder | Content |
|---|---|
| circuits/ | one SPICE subcircuit per block, and the core and top levels |
| benches/ | the sign-off benches (osc, stability) and block benches in benches/blocks/ |
| measure/ | waveform measurements, the trim search, plots and the review runs |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | pytest tests of the measurements, with their inputs in tests/cases/ |
| doc/ | design review, failures met on the way, review runs |

The Python scripts use numpy, pytest and matplotlib (requirements.txt). The specification also names scipy, which no script needs yet, so it is not installed.
