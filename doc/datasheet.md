# bianco-sine datasheet

bianco-sine is a 100 kHz sine excitation source for impedance and capacitive sensor chips on IHP SG13G2. Its output holds a regulated 400 mV peak around 1.80 V into 10 pF and 100 kOhm, from 3.0 to 3.6 V and from -40 to 125 C. The oscillator is a single-resistance-controlled oscillator built around one VD-DIBA, so the gm of the transconductor sets the condition of oscillation and R2 alone sets the frequency. An amplitude loop holds the peak-to-peak swing of out at 0.364 vref, and a 6-bit code on R2 trims the frequency. A reciprocal counter in the test mode lets a production tester read the frequency against a 10 MHz clock and find the code.

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| vddd | supply | 1.2 V, 1.08 to 1.32 V | level-down inverter and the counter |
| ibias | input | 10 uA into the pin | bias current |
| vref | input | 2.20 V | amplitude reference, the amplitude is 0.182 vref |
| en | input | vdd logic | enable, low powers the IP down, and start-up is timed from its rising edge |
| t0 to t5 | input | vdd logic | trim code, t0 is the least significant bit |
| out | output | 1.80 V +- 0.40 V | sine output |
| sq | output | vddd logic | squared sine, high while out is above its mid level |
| tclk | input | vddd logic | counter clock, 10 MHz |
| rst_n | input | vddd logic | counter reset, active low |
| start | input | vddd logic | a rising edge starts a count, synchronous to tclk |
| done | output | vddd logic | high when the count is ready |
| count[15:0] | output | vddd logic | tclk cycles over 64 periods of sq |

## Conditions of use

| Condition | Value |
|---|---|
| Supply vdd | 3.0 to 3.6 V |
| Logic supply vddd | 1.08 to 1.32 V |
| Junction temperature | -40 to 125 C |
| vref source | 2.20 V from at most 100 Ohm, settled before en rises |
| ibias source | 10 uA from a source of at least 10 MOhm |
| Load on out | 10 pF and 100 kOhm to vss, at most |
| Load on sq | one sg13g2_stdcell input |
| tclk | 10 MHz with real edges, on vddd |

The amplitude is 0.182 times vref, so an error of vref passes into the amplitude in proportion. The frequency does not depend on vref or ibias to first order, but ibias sets the buffer's bandwidth, whose lag pulls the frequency down by a few percent (see Limitations).

## Electrical characteristics

Min and max are taken over the three corners of the sign-off: tt (3.3 V, 27 C), slow (ss with wcs passives, 3.0 V, -40 C) and fast (ff with bcs passives, 3.6 V, 125 C). Typ is the tt figure, or the mean of the samples under mismatch. The view says what was simulated: "extracted core" means that the core (transconductor, buffer, trim bank, C1, C2, R1 and the vmid divider) runs from its extracted layout and every other block from its schematic with estimated wire loads.

<!-- characteristics: written by measure/datasheet.py -->

From the clean-clone .ci/run of revision d18b0f9 (signoff run signoff/bianco_sine.toml).

| Parameter | Conditions | Min | Typ | Max | Unit | View |
|---|---|---|---|---|---|---|
| Output amplitude, untrimmed | code 22, 10 pF and 100 kOhm load | 397.3 | 403.7 | 407.3 | mV | extracted core |
| Output amplitude under mismatch | tt, 10 fixed seeds | 399.7 | 403.3 | 408.1 | mV | extracted core |
| Envelope ripple, last 20 cycles |  | 0.01899 | 0.1444 | 0.3689 | % | extracted core |
| THD, harmonics 2 to 10 | 20 settled cycles | 0.2833 | 0.2833 | 0.3432 | % | extracted core |
| Start-up to 90% of the final amplitude | from en rising | 0.1853 | 0.4226 | 0.538 | ms | extracted core |
| Start-up overshoot over the final amplitude | from en rising | 0 | 0 | 0 | % | extracted core |
| DC level of out | mean over the last 20 cycles | 1.801 | 1.801 | 1.801 | V | extracted core |
| DC level of out under mismatch | tt, 10 fixed seeds | 1.785 | 1.801 | 1.814 | V | extracted core |
| Amplitude change for out's level moved at the detector | -20 and +20 mV, tt |  | 0.3558 |  | mV | extracted core |
| vdd current with en low | out into 10 pF and 100 kOhm | 0.179 | 0.322 | 0.7142 | uA | extracted core |
| Supply current | settled, tt only |  | 149.8 |  | uA | extracted core |
| Frequency error after trim | trimmed at 27 C and 3.3 V | 0.09279 | 0.1429 | 0.3292 | % | extracted core |
| Frequency drift, trimmed code held | 3.0 to 3.6 V, -40 to 125 C | 2.469 | 2.469 | 2.576 | % | extracted core |
| Lock from the highest gm | gm control started at 2.5 V | 0.4024 | 0.8504 | 0.8504 | ms | extracted core |
| gm control level when locked |  | 1.023 | 1.12 | 1.181 | V | extracted core |
| Output buffer phase margin | 10 pF and 100 kOhm load | 49.29 | 64.48 | 79.59 | deg | schematic |
| Counter frequency error | 64 periods at 10 MHz tclk | 0.003933 | 0.003933 | 0.009868 | % | extracted core, counter RTL |
| Model against transistors, frequency | same corner and code | 0.008215 | 0.03159 | 0.2039 | % | model, extracted core |
| Largest trim step | 64 codes at -40, 27 and 125 C | 1.796 | 1.837 | 1.844 | % | model |

<!-- end of characteristics -->

## Operation

en low powers the IP down. Every bias current is off, out falls to vss through its load, and the vdd current is leakage only (see the characteristics). The vref pin still feeds R1 and the dividers of the amplitude loop: 29.1 uA at tt, 26.1 uA at slow and 33.4 uA at fast (operating point of the whole chip with en low, extracted core, 10 pF and 100 kOhm on out, vref 2.20 V through 100 Ohm, revision bf49247), so size the vref source for the fast figure.

When en rises, the buffer brings out to its DC level of 0.818 vref while the transconductor is held off, for about 11 to 35 us over the corners. The sine then grows from below its settled amplitude and the loop brings its peak-to-peak swing to 0.364 vref without overshoot beyond 10%. Start-up is timed from the rising edge of en.

The trim code may change while the IP runs. The frequency follows a new code within a few cycles, but the voltages on C1 and C2 stay continuous across the step while the new R2 needs another ratio between them, so the amplitude jumps and the loop takes it back. A large step toward a higher code can trip the fast attack, which cuts the amplitude and moves the frequency until the loop has settled again. Let the oscillator settle after a code change before you count or rely on the amplitude. In whole-chip runs at 27 C and 3.3 V that stepped the code from 32 to one code below the code that the trim keeps at each corner (13 at tt, 0 at slow and 34 at fast, the osc bench's deck with the trim pins stepped at 0.8 ms, extracted core, revision bf49247), the period was within 0.05% of its settled value 15 us after the step, the amplitude left its settled value by at most 5.8%, 23.7% and 1.4% and was back within 1% of it 0.14, 0.40 and 0.03 ms after the step, and the fast attack did not trip.

## Trim procedure

The frequency is set by f = 1/(2 pi sqrt(R1 R2 C1 C2)), and R2 = 44 kOhm + code x 1.587 kOhm. The production tester trims each part at 27 C and 3.3 V as follows.

1. Set the code to 32, raise en, and wait at least 0.4 ms for the frequency to settle.
2. Give a rising edge on start, wait for done, and read count. The frequency at code 32 is f32 = 64 x 10 MHz / count.
3. Compute c = round(59.72 (f32 / 100 kHz)^2 - 27.72), limited to 0 to 63.
4. Measure the frequency at codes c - 1, c and c + 1 in the same way, waiting at least 0.4 ms after each code change before the start edge, and keep the code whose frequency lies closest to 100 kHz.

Step 3 follows from f being proportional to 1/sqrt(R2). It knows nothing of the parasitic shift, which pulls every code down by about the same fraction, so step 4 takes up what is left. The largest step between neighbouring codes is about 1.8% at code 0, so the trimmed frequency lies within about 0.9% of 100 kHz when the range holds the target.

### Worked example

This example comes from the counter bench at tt (`signoff sim signoff/bianco_sine.toml counter --corner tt --samples 0`, revisions e00a48d and e3a52b1, extracted core with the counter's RTL in Icarus).

1. The count at code 32 is 7607, so f32 = 64 x 10 MHz / 7607 = 84.133 kHz.
2. c = round(59.72 x (0.84133)^2 - 27.72) = round(14.55) = 15.
3. The confirmation reads 6407 at code 14 (99.891 kHz), 6482 at code 15 (98.735 kHz) and 6539 at code 16 (97.874 kHz).
4. Code 14 is kept, 0.11% below 100 kHz.

The trim bench of the sign-off reaches the same code on out's zero crossings at every process corner with one read fewer: after code 32 it reads c and then the neighbour of c on the far side of 100 kHz, because the frequency falls as the code rises and the closer of those two is the closest of c - 1, c and c + 1 (see the characteristics above).

## Curves

Start-up from en and the settled spectrum at tt, code 22 (osc bench, extracted core, the clean-clone .ci/run of revision d18b0f9):

![Start-up and spectrum](osc_tt.png)

Frequency against code at -40, 27 and 125 C, tt (Verilog-A model with parameters from the tt block runs, `make model-records`, doc/model_records.md):

![Frequency against code](model_codes.png)

Frequency against temperature at the code that trims tt, code 14, at 3.3 V (Verilog-A model, same run):

![Frequency against temperature](model_temperature.png)

The drawn core (klayout.db, about 220 by 250 um, doc/core_layout.md):

![Layout of the core](core_layout.png)

## Limitations

The amplitude loop holds the peak-to-peak swing, so out's DC level no longer passes into the amplitude. The DC level itself still moves with the buffer's and the transconductor's offsets, which exceed their own budgets (doc/amplitude_loop.md), and a sensor that takes out's DC level as its bias sees that spread.

Parasitic lags pull the frequency 7 to 10% below the value of the passives alone, more than the 6% that was budgeted. At the slow corner the trim therefore lands at code 1, one code from the end of the range, so a part slower than that corner cannot be trimmed to 100 kHz (doc/model.md).

The transconductor's current distortion exceeds 0.5% at the lowest gm settings, which the amplitude loop does not use when it is locked. The output THD stays below 0.4% at every corner.

start is sampled by tclk without a synchronizer, so it must be driven synchronous to tclk.
