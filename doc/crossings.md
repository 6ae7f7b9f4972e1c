# Crossing runs

The sign-off corners pair slow transistors with slow passives, cold and at low supply, and fast with fast, hot and at high supply. The crossings below pair them the other way, as the specification's ranges allow. At each crossing the shortest bench of every block, the stability bench and the osc bench are run once with `signoff sim benches/crossings.toml BENCH --corner NAME --samples 0`, without mismatch.

This record is written by `make crossings` (measure/crossings.py). It ran on revision df19df6c827f, started 2026-12-25 17:35 UTC. Rerun it after a change to the circuits or benches, and commit the new record.

## Crossings

| Crossing | MOS | Passives | HBT | Supplies | Temperature |
|---|---|---|---|---|---|
| slow_cold | ss | wcs | wcs | 3.0 V, vddd 1.08 V | -40 C |
| fast_hot_low | ff | bcs | bcs | 3.0 V, vddd 1.08 V | 125 C |
| slow_mos_fast_rc | ss | bcs | wcs | 3.3 V, vddd 1.2 V | 27 C |
| fast_mos_slow_rc | ff | wcs | bcs | 3.3 V, vddd 1.2 V | 27 C |

Note that slow_cold is the sign-off corner slow again, run here so that every crossing is in one record.

## Rows

Each cell gives the figure and signoff's verdict on it at that crossing. Rows of the osc bench simulate the core from its extracted layout and every other block from its schematic, and rows of the block benches and the stability bench simulate schematics. A blank cell means that the row has no figure there, and the run is listed under stops and failures.

| Row | Limit | Unit | slow_cold | fast_hot_low | slow_mos_fast_rc | fast_mos_slow_rc |
|---|---|---|---|---|---|---|
| amplitude lock: spread of the last 20 cycle amplitudes, transistors | at most 1 | % | 0.22144 met | 0.094389 met | 0.0087269 met | 0.15751 met |
| amplitude lock at every corner, transistors | at most 1 | % | 0.22144 met | 0.094389 met | 0.0087269 met | 0.15751 met |
| untrimmed settled peak amplitude at the output into 10 pF and 100 kOhm; transistors | at least 360, at most 440 | mV | 408.04 met | 398.84 met | 403.12 met | 405.71 met |
| THD of the settled output over 20 cycles; extracted layout of the core | at most 2 | % | 0.39259 met | 0.345 met | 0.43836 met | 0.321 met |
| stretch goal for the THD | at most 1 | % | 0.39259 met (stretch) | 0.345 met (stretch) | 0.43836 met (stretch) | 0.321 met (stretch) |
| time from enable until every later cycle holds at least 90% of the final amplitude; transistors | at most 2 | ms | 0.60009 met | 0.21141 met | 0.24886 met | 0.44255 met |
| mean vdd current with the oscillator settled; transistors | at most 200 | uA | 148.72 met | 153.12 met | 151.53 met | 151.99 met |
| phase margin of the VD-DIBA output buffer in its unity-gain loop with its real load; transistors | at least 45 | deg | 79.596 met | 48.929 met | 53.357 met | 75.84 met |
| phase margin of the Miller OTA in its integrator loop; transistors | at least 45 | deg | 94.574 met | 86.484 met | 88.595 met | 92.602 met |
| mean gm control over the last 20 cycles, inside the control range, so that the loop does not rest on a rail or on the clamp; transistors | at least 0.5, at most 2.5 | V | 1.177 met | 0.99408 met | 1.1004 met | 1.1239 met |
| slope of the gm control over the last 20 cycles; 0.01 V/ms is the integrator's response to about 8 mV of error, so a larger slope means the loop is still moving; transistors | at least -0.01, at most 0.01 | V/ms | -4.773e-05 met | -4.7372e-05 met | -1.0138e-05 met | 7.8971e-06 met |
| time until every cycle stays within 5% of the final amplitude, started with the gm control at the top of its range and en high; transistors | at most 2 | ms | 1.5646 met | 1.4883 met | 1.191 met | 1.6889 met |
| slope of the gm control over the last 20 cycles of the same run, which ends 2.2 ms after en, so that the loop is locked by then; transistors | at least -0.01, at most 0.01 | V/ms | -0.00013852 met | -3.6199e-05 met | -5.714e-06 met | 7.251e-05 met |
| every bias output within 1% of its final current after en rises, a hundredth of the 1 ms start-up budget; schematic | at most 10 | us | 0.70722 met | 0.59788 met | 0.75598 met | 0.68737 met |
| worst output current against its share of the pin current, outputs swept over 0.5 to 2.0 V; schematic | at most 5 | % | 0.080984 met | 0.29936 met | 0.1908 met | 0.13298 met |
| least output resistance at z over 1.36 to 2.24 V and every gm setting; schematic | at least 10 | MOhm | 11.752 met | 0.1758 missed | 15.761 met | 14.297 met |
| gm at ctl 0.5 V reaches down to 0.7 times the 25 uS condition of oscillation; schematic | at most 17.5 | uS | 7.6198 met | 17.337 met | 13.352 met | 10.214 met |
| gm at ctl 2.5 V reaches up to 2.5 times the 25 uS condition of oscillation; schematic | at least 62.5 | uS | 56.279 missed | 59.475 missed | 64.403 met | 53.012 missed |
| phase of gm at 100 kHz with ctl from 1.0 to 1.5 V, where the amplitude loop holds it; each degree of lag pulls f0 down by 1.75%; schematic | at least -1 | deg | -0.80568 met | -1.1824 missed | -0.9712 met | -0.86184 met |
| phase margin of the transconductor's input loops for a differential signal, both loops broken at their feedback gates; schematic | at least 45 | deg | 66.599 met | 74.123 met | 71.42 met | 68.734 met |
| phase margin of the transconductor's input loops for a common-mode signal; schematic | at least 45 | deg | 54.423 met | 48.806 met | 50.781 met | 59.605 met |
| phase margin of the transconductor's vmid reference buffer in its unity-gain loop; schematic | at least 45 | deg | 68.706 met | 87.293 met | 79.315 met | 72.239 met |
| closed-loop bandwidth of the buffer with its real load, which keeps the pull on f0 within the frequency budget; schematic | at least 7 | MHz | 7.1507 met | 16.322 met | 19.277 met | 7.5926 met |
| closed-loop bandwidth of the buffer at the typical corner; schematic | at least 10 | MHz | 7.1507 missed | 16.322 met | 19.277 met | 7.5926 missed |
| closed-loop gain error at 100 kHz, within the 5 mV that the amplitude budget gives the buffer; schematic | at least -1.25, at most 1.25 | % | -0.04312 met | -0.06844 met | -0.0466 met | -0.05553 met |
| on-resistance of one transmission gate over 1.36 to 2.24 V; schematic | at most 100 | Ohm | 85.984 met | 76.441 met | 77.281 met | 50.73 met |
| R2 step from code 0 to 1, the largest step of the bank, which is 1.8% in frequency; schematic | at most 3.6 | % | 3.4014 met | 3.4025 met | 3.4 met | 3.4849 met |
| held peak minus replica on a 400 mV sine, within the 11 mV that the amplitude budget gives the detector; schematic | at least -11, at most 11 | mV | -5.299 met | 0.812 met | -3.266 met | -3.28 met |
| hold-capacitor droop per cycle, about 5% of the amplitude so that the detector follows a falling sine; schematic | at least 10, at most 40 | mV | 16.835 met | 21.18 met | 20.61 met | 17.165 met |
| integrator output driven high by 100 mV of error reaches the top of the gm control range; schematic | at least 2.5 | V | 2.8021 met | 2.5783 met | 2.8447 met | 2.7555 met |
| integrator output driven low by 100 mV of error reaches the bottom of the gm control range; schematic | at most 0.5 | V | 0.0018972 met | 9.0886e-05 met | 0.0012184 met | 0.0020254 met |
| duty cycle of sq on a 400 mV sine through the level-down inverter, which shows a clean edge at each crossing; schematic | at least 45, at most 55 | % | 50.009 met | 49.952 met | 49.98 met | 49.943 met |

## Oscillator

The osc bench's figures, taken by measure/osc.py from the run's waveform, with the core from its extracted layout.

| Figure | Unit | slow_cold | fast_hot_low | slow_mos_fast_rc | fast_mos_slow_rc |
|---|---|---|---|---|---|
| amplitude_mv | mV | 408 | 398.8 | 403.1 | 405.7 |
| envelope_ripple_pct | % | 0.2214 | 0.09439 | 0.008727 | 0.1575 |
| thd_pct | % | 0.3926 | 0.345 | 0.4384 | 0.321 |
| startup_ms | ms | 0.6001 | 0.2114 | 0.2489 | 0.4425 |
| settling_ms | ms | 0.781 | 0.9118 | 0.6184 | 0.8079 |
| supply_ua | uA | 148.7 | 153.1 | 151.5 | 152 |
| freq_khz | kHz | 77.38 | 109 | 111.5 | 76.67 |
| dc_level_v | V | 1.801 | 1.801 | 1.801 | 1.8 |

## Stops and failures

| Crossing | Bench | Failure | Run folder |
|---|---|---|---|
| slow_cold | | signoff sim exit 1: row integrator_swing_low, met on the schematic: 0.001897242 V (at most 0.5) at slow_cold / row comparator_duty, met on the schematic: 50.009 % (at least 45, at most 55) at slow_cold / Not a sign-off. Schematic of bias, peak_detector, integrator, comparator, level_down and 2 more; runs in build/crossings/slow_cold/spec | build/crossings/slow_cold |
| fast_hot_low | | signoff sim exit 1: row integrator_swing_low, met on the schematic: 9.088649e-05 V (at most 0.5) at fast_hot_low / row comparator_duty, met on the schematic: 49.9522 % (at least 45, at most 55) at fast_hot_low / Not a sign-off. Schematic of bias, peak_detector, integrator, comparator, level_down and 2 more; runs in build/crossings/fast_hot_low/spec | build/crossings/fast_hot_low |
| fast_mos_slow_rc | | signoff sim exit 1: row integrator_swing_low, met on the schematic: 0.002025406 V (at most 0.5) at fast_mos_slow_rc / row comparator_duty, met on the schematic: 49.9427 % (at least 45, at most 55) at fast_mos_slow_rc / Not a sign-off. Schematic of bias, peak_detector, integrator, comparator, level_down and 2 more; runs in build/crossings/fast_mos_slow_rc/spec | build/crossings/fast_mos_slow_rc |

## Runs

| Crossing | Benches | signoff sim exit | Minutes | Run folder |
|---|---|---|---|---|
| slow_cold | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 1 | 17.6 | build/crossings/slow_cold |
| fast_hot_low | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 1 | 20.5 | build/crossings/fast_hot_low |
| slow_mos_fast_rc | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 0 | 20.2 | build/crossings/slow_mos_fast_rc |
| fast_mos_slow_rc | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 1 | 16.5 | build/crossings/fast_mos_slow_rc |
