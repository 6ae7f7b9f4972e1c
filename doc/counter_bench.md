# Counter bench

The counter bench runs the test-mode reciprocal counter (`sine_counter`) in Icarus Verilog on the squared sine of the whole transistor oscillator, and compares the frequency that the counter reports with the frequency of out in the same run. The oscillator is the one of the osc bench: the core from its drawn layout, extracted by Magic with its fingers merged, and every other block from its schematic with estimated wire loads. Its supplies, vref, ibias, en and trim pins are driven as in the osc bench, and out carries the 10 pF and 100 kOhm sensor load.

sq leaves the chip through the level-down inverter and drives an sg13g2_inv_1 on vddd, the counter's first gate. A second sg13g2_inv_1 restores sq's polarity, and an XSPICE adc_bridge with a single threshold at half of vddd turns its output into a logic signal for the counter. ngspice's d_cosim runs the compiled counter inside a small wrapper, which also runs the 10 MHz tester clock.

| Wrapper bit | Signal | Source |
|---|---|---|
| in[2] | start | tester pulse at start_at (0.4 ms) |
| in[1] | rst_n | released at 1 us |
| in[0] | sq | second inverter through the bridge |
| out[16] | done | from the counter |
| out[15:0] | count | from the counter, passed out while done is asserted |

The clock runs inside Icarus because every ngspice event bounds the analog step, and the count is held back until done for the same reason, since each change of a d_cosim output cuts the step. The run stops once done is asserted.

## Running the bench

`make cosim` compiles the counter and its wrapper into build/counter/counter_cosim.vvp, which the deck loads from the project's root. `make test` and `make signoff` build it first. You run the bench at one corner with

    make gds schematic merged cosim
    signoff sim signoff/bianco_sine.toml counter --corner tt --samples 0

The deck takes three parameters, which `--at` sets.

| Parameter | Default | Use |
|---|---|---|
| code | 32 | trim code, bit 0 on t0 |
| start_at | 0.4m | start pulse, on a whole multiple of 100 ns so that it changes half a tclk period before a rising tclk edge |
| tstop | 1.5m | latest end of the transient, which stops earlier once done is asserted |

The bench runs at code 32 because that is the count that the tester reads first and computes the trim from. start_at leaves the oscillator 0.39 ms after en to settle its frequency, which settles before the amplitude.

## Figures

The post script reads the logic record (counter.vcd) and out (counter.dat) from the run folder.

| Figure | Meaning |
|---|---|
| count | count read when done rises, most significant bit first |
| count_khz | 64 x 10 MHz / count |
| out_khz | 64 periods of out over the time between its rising crossings of its mean level, taken at the crossings that precede the first and last of the 65 sq edges that the counter counted |
| error_pct | magnitude of count_khz against out_khz, in percent of out_khz |
| window_start_ms, done_ms | first counted sq edge and the rise of done |
| window_drift_pct | frequency of the second 32 periods of out less that of the first 32, in percent |

The counted edges are the last 65 rising edges of sq before done rises, so no assumption about the synchronizer's latency enters. A record without done, with a count bit missing or unknown at done, with fewer than 65 edges, or whose crossings of out do not pair one to one with the edges fails the bench.

## Results

Each corner was run once with `signoff sim signoff/bianco_sine.toml counter --corner CORNER --samples 0` on revision e00a48d3b32c. The oscillator is the extracted core with the other blocks as schematics, and the counter is its RTL in Icarus Verilog. signoff prints the row as met "on the schematic", because the project hands it the core's netlist written from Magic's extraction. The limit is the specification's 0.5%.

| Corner | count | count_khz | out_khz | error_pct | window_drift_pct | Stop time | ngspice run time |
|---|---|---|---|---|---|---|---|
| tt | 7607 | 84.133 | 84.132 | 0.0017% | 0.092% | 1.161 ms | 297 s |
| slow | 9018 | 70.969 | 70.949 | 0.029% | 0.043% | 1.314 ms | 340 s |
| fast | 6408 | 99.875 | 99.891 | 0.016% | 0.296% | 1.043 ms | 341 s |

The slow and fast runs ran side by side with other simulations on the same machine, so their times include some waiting. The error stays within three counts, one of which is the count's own quantization. The rest can come from a change of the comparator's delay across the window while the amplitude settles, because the counter sees sq's edges and not out's crossings. The bench does not separate the two.

The count at the slow corner, 9018, lies above the 8650 that bianco-sine architecture (Counter) gives as the top of the trim range, because that span assumes typical passives and no parasitic shift, while the slow corner has high R and C and the extracted core adds its parasitics. The 16-bit count holds up to 65535.

After done, the log ends with `doAnalyses: Too many iterations without convergence` and `run simulation interrupted`. This is the stop that ends the run. ngspice prints an error message that it kept from earlier in place of the stop's own text, `doAnalyses: pause requested`, which a small deck with the same stop and no transistors prints. The same deck stopped at 20 us prints the same two lines, and ngspice's Newton loop keeps that message only outside the transient, so it dates from the gmin stepping of the operating point and not from the counting.

## Worked trim example

This example uses the tt run above, where you read the count at the middle code 32.

1. Read the count once done is asserted: 7607.
2. Compute the frequency at code 32: f32 = 64 x 10 MHz / 7607 = 84.133 kHz.
3. Compute the code: c = round(59.72 (f32 / 100 kHz)^2 - 27.72) = round(59.72 x 0.70784 - 27.72) = round(14.55) = 15.
4. Measure codes 14, 15 and 16 in the same way and keep the one whose frequency lies closest to 100 kHz. Here that is code 14.

| Code | count | 64 x 10 MHz / count | Off 100 kHz | out_khz | error_pct |
|---|---|---|---|---|---|
| 14 | 6407 | 99.891 kHz | -0.11% | 99.906 | 0.015% |
| 15 | 6482 | 98.735 kHz | -1.27% | 98.750 | 0.015% |
| 16 | 6539 | 97.874 kHz | -2.13% | 97.835 | 0.040% |

These three runs are `signoff sim signoff/bianco_sine.toml counter --corner tt --samples 0 --at code=N` on revision e3a52b1, with the same circuit and bench as the table above, and took 307, 316 and 312 s.

The counts of the slow and fast runs give codes 2 (f32 = 70.969 kHz) and 32 (f32 = 99.875 kHz). The formula follows from R2 = 44 kOhm + code x 1.587 kOhm with the frequency proportional to 1/sqrt(R2), so the confirmation in step 4 takes up what the parasitic shift of the oscillator adds. In the clean-clone sign-off run of revision 2b1a52b the trim bench, which runs these steps on out's crossings, kept code 14 at tt, 2 at slow and 32 at fast.

## Not covered

The bench runs the counter's RTL, not its synthesised gates, and no mismatch samples or crossings outside the three corners. The start pulse comes from an ideal source on the vddd rail, because it enters the logic, not the analog blocks.
