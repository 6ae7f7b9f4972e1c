# Crossing runs

The sign-off corners pair slow transistors with slow passives, cold and at low supply, and fast with fast, hot and at high supply. The crossings below take every pairing of ss and ff transistors with wcs and bcs passives (resistors, capacitors and bipolars together), at -40 and 125 C and at 3.0 and 3.6 V, with vddd at 1.08 and 1.32 V as at the sign-off corners. At each crossing the shortest bench of every block, the stability bench and the osc bench with its rows' variants are run once with `signoff sim benches/crossings.toml BENCH --corner NAME --samples 0`, without mismatch.

This record is written by `make crossings` (measure/crossings.py). It ran on revision 8ce02425a881, started 2026-12-27 14:28 UTC. Rerun it after a change to the circuits or benches, and commit the new record.

## Crossings

| Crossing | MOS | Passives | HBT | Supplies | Temperature |
|---|---|---|---|---|---|
| ss_wcs_cold_3v0 | ss | wcs | wcs | 3.0 V, vddd 1.08 V | -40 C |
| ss_wcs_cold_3v6 | ss | wcs | wcs | 3.6 V, vddd 1.32 V | -40 C |
| ss_wcs_hot_3v0 | ss | wcs | wcs | 3.0 V, vddd 1.08 V | 125 C |
| ss_wcs_hot_3v6 | ss | wcs | wcs | 3.6 V, vddd 1.32 V | 125 C |
| ss_bcs_cold_3v0 | ss | bcs | bcs | 3.0 V, vddd 1.08 V | -40 C |
| ss_bcs_cold_3v6 | ss | bcs | bcs | 3.6 V, vddd 1.32 V | -40 C |
| ss_bcs_hot_3v0 | ss | bcs | bcs | 3.0 V, vddd 1.08 V | 125 C |
| ss_bcs_hot_3v6 | ss | bcs | bcs | 3.6 V, vddd 1.32 V | 125 C |
| ff_wcs_cold_3v0 | ff | wcs | wcs | 3.0 V, vddd 1.08 V | -40 C |
| ff_wcs_cold_3v6 | ff | wcs | wcs | 3.6 V, vddd 1.32 V | -40 C |
| ff_wcs_hot_3v0 | ff | wcs | wcs | 3.0 V, vddd 1.08 V | 125 C |
| ff_wcs_hot_3v6 | ff | wcs | wcs | 3.6 V, vddd 1.32 V | 125 C |
| ff_bcs_cold_3v0 | ff | bcs | bcs | 3.0 V, vddd 1.08 V | -40 C |
| ff_bcs_cold_3v6 | ff | bcs | bcs | 3.6 V, vddd 1.32 V | -40 C |
| ff_bcs_hot_3v0 | ff | bcs | bcs | 3.0 V, vddd 1.08 V | 125 C |
| ff_bcs_hot_3v6 | ff | bcs | bcs | 3.6 V, vddd 1.32 V | 125 C |

Note that ss_wcs_cold_3v0 is the sign-off corner slow and ff_bcs_hot_3v6 the sign-off corner fast, run again so that every crossing is in one record.

## Rows

Each cell gives the figure at that crossing, followed by signoff's verdict where the row is not met. Rows of the osc bench simulate the core from its extracted layout and every other block from its schematic, and rows of the block benches and the stability bench simulate schematics. A blank cell means that the row has no figure there, and the run is listed under stops and failures.

| Row | Limit | Unit | ss_wcs_cold_3v0 | ss_wcs_cold_3v6 | ss_wcs_hot_3v0 | ss_wcs_hot_3v6 | ss_bcs_cold_3v0 | ss_bcs_cold_3v6 | ss_bcs_hot_3v0 | ss_bcs_hot_3v6 | ff_wcs_cold_3v0 | ff_wcs_cold_3v6 | ff_wcs_hot_3v0 | ff_wcs_hot_3v6 | ff_bcs_cold_3v0 | ff_bcs_cold_3v6 | ff_bcs_hot_3v0 | ff_bcs_hot_3v6 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| amplitude lock: spread of the last 20 cycle amplitudes, transistors | at most 1 | % | 0.36886 | 0.32068 | 0.13724 | 0.16081 | 0.079352 | 0.10616 | 0.059349 | 0.075769 | 0.29818 | 0.31884 | 0.21661 | 0.23994 | 0.077771 | 0.050421 | 0.04611 | 0.018986 |
| amplitude lock at every corner, transistors | at most 1 | % | 0.36886 | 0.32068 | 0.13724 | 0.16081 | 0.079352 | 0.10616 | 0.059349 | 0.075769 | 0.29818 | 0.31884 | 0.21661 | 0.23994 | 0.077771 | 0.050421 | 0.04611 | 0.018986 |
| untrimmed settled peak amplitude at the output into 10 pF and 100 kOhm; transistors | at least 360, at most 440 | mV | 407.29 | 407.44 | 396.02 | 395.89 | 407.55 | 407.59 | 396.17 | 396.05 | 407.83 | 407.81 | 397.35 | 397.33 | 407.99 | 407.98 | 397.52 | 397.35 |
| THD of the settled output over 20 cycles; extracted layout of the core | at most 2 | % | 0.34319 | 0.37768 | 0.13963 | 0.16695 | 0.43646 | 0.47507 | 0.28979 | 0.32656 | 0.3869 | 0.3912 | 0.15962 | 0.16516 | 0.43788 | 0.4558 | 0.27222 | 0.30608 |
| stretch goal for the THD | at most 1 | % | 0.34319 | 0.37768 | 0.13963 | 0.16695 | 0.43646 | 0.47507 | 0.28979 | 0.32656 | 0.3869 | 0.3912 | 0.15962 | 0.16516 | 0.43788 | 0.4558 | 0.27222 | 0.30608 |
| time from enable until every later cycle holds at least 90% of the final amplitude; transistors | at most 2 | ms | 0.53804 | 0.54736 | 0.20954 | 0.20879 | 0.41382 | 0.40487 | 0.11275 | 0.12162 | 0.53623 | 0.55905 | 0.26189 | 0.30097 | 0.42087 | 0.42103 | 0.15817 | 0.18531 |
| mean vdd current with the oscillator settled; transistors | at most 200 | uA | 147.51 | 148.91 | 148.81 | 149.87 | 148.41 | 149.95 | 150.15 | 151.43 | 148.97 | 150.49 | 149.94 | 151.08 | 149.89 | 151.55 | 151.3 | 152.66 |
| phase margin of the VD-DIBA output buffer in its unity-gain loop with its real load; transistors | at least 45 | deg | 79.595 | 80.191 | 72.154 | 72.643 | 55.671 | 55.891 | 50.262 | 50.564 | 78.891 | 79.635 | 70.182 | 70.663 | 54.818 | 55.236 | 48.927 | 49.293 |
| phase margin of the Miller OTA in its integrator loop; transistors | at least 45 | deg | 94.477 | 94.573 | 89.396 | 89.433 | 90.657 | 90.746 | 86.072 | 86.114 | 95.079 | 95.174 | 89.794 | 89.849 | 91.18 | 91.267 | 86.442 | 86.497 |
| mean gm control over the last 20 cycles, inside the control range, so that the loop does not rest on a rail or on the clamp; transistors | at least 0.5, at most 2.5 | V | 1.1813 | 1.19 | 1.003 | 1.0182 | 1.1735 | 1.1857 | 0.98436 | 1.0056 | 1.191 | 1.1995 | 1.0203 | 1.0344 | 1.1839 | 1.1957 | 1.0031 | 1.0229 |
| slope of the gm control over the last 20 cycles; 0.01 V/ms is the integrator's response to about 2 mV of amplitude error, so a larger slope means the loop is still moving; transistors | at least -0.01, at most 0.01 | V/ms | 2.906e-05 | 3.666e-05 | 7.3173e-05 | -1.616e-05 | -6.5763e-06 | 0.00014919 | -9.8223e-05 | 4.7528e-06 | 1.0233e-05 | 1.2777e-05 | 3.1432e-05 | -4.7807e-05 | 4.8064e-05 | -1.2034e-05 | -7.8827e-05 | 5.8307e-06 |
| largest cycle amplitude after en over the settled amplitude, minus one, so that the first cycles stay within 10% above it; a sine that approaches from below reads zero or a little under; transistors | at most 10 | % | 0 | 0 | -0.0027644 | 0 | -0.00010681 | 0 | 6.5952 | -0.010248 | 0 | 0 | 0 | 0 | -0.0027845 | -0.0045745 | -0.011203 | 0 |
| mean of out over the last 20 cycles, 0.818 vref by R1 and the buffer, within 100 mV so that a sensor's bias and the comparator's mid level hold; transistors | at least 1.7, at most 1.9 | V | 1.8013 | 1.801 | 1.8014 | 1.8012 | 1.8014 | 1.8011 | 1.8015 | 1.8012 | 1.8003 | 1.8001 | 1.8008 | 1.8007 | 1.8007 | 1.8004 | 1.801 | 1.8008 |
| mean vdd current with en low, over the second half of the time before en, with the 100 kOhm and 10 pF load on out; transistors | at most 5 | uA | 0.17902 | 0.2483 | 0.32069 | 0.41882 | 0.29198 | 0.40632 | 0.51135 | 0.67173 | 0.19692 | 0.27069 | 0.34625 | 0.45753 | 0.31773 | 0.43772 | 0.53714 | 0.71417 |
| time until every cycle stays within 5% of the final amplitude, started with the gm control at the top of its range and en high; transistors | at most 2 | ms | 0.84087 | 0.8542 | 0.37846 | 0.85008 | 0.644 | 0.52839 | 0.3402 | 0.50681 |  not measured |  not measured | 0.37652 | 0.80707 |  not measured |  not measured | 0.39192 | 0.40235 |
| slope of the gm control over the last 20 cycles of the same run, which ends 1.3 ms after en, so that the loop is locked by then; transistors | at least -0.01, at most 0.01 | V/ms | 0.0001394 | 7.2102e-05 | 5.3959e-05 | -0.00015167 | -3.42e-05 | -5.3548e-05 | -0.00011486 | -0.0002377 |  not measured |  not measured | -3.063e-06 | -0.00016547 |  not measured |  not measured | -9.5417e-05 | 1.0772e-05 |
| every bias output within 1% of its final current after en rises, a hundredth of the 1 ms start-up budget; schematic | at most 10 | us | 0.6435 | 0.64814 | 0.7049 | 0.70441 | 0.63543 | 0.63825 | 0.70143 | 0.70042 | 0.60416 | 0.60188 | 0.68354 | 0.68293 | 0.60077 | 0.59861 | 0.68009 | 0.67905 |
| worst output current against its share of the pin current, outputs swept over 0.5 to 2.0 V; schematic | at most 5 | % | 0.081191 | 0.12786 | 0.13902 | 0.1989 | 0.11929 | 0.18773 | 0.26591 | 0.37769 | 0.1026 | 0.15277 | 0.15437 | 0.2154 | 0.143 | 0.21689 | 0.28963 | 0.40177 |
| least output resistance at z over 1.36 to 2.24 V and every gm setting; schematic | at least 10 | MOhm | 11.752 | 15.587 | 0.67115 missed | 18.163 | 12.656 | 15.769 | 0.57128 missed | 18.035 | 10.558 | 14.566 | 0.23378 missed | 16.945 | 11.43 | 14.699 | 0.1758 missed | 16.749 |
| gm at ctl 0.5 V reaches down to 0.7 times the 25 uS condition of oscillation; schematic | at most 17.5 | uS | 7.6198 | 7.4385 | 14.307 | 14.033 | 9.5795 | 9.2812 | 17.927 missed | 17.478 | 7.1564 | 6.9862 | 13.853 | 13.587 | 8.9817 | 8.7033 | 17.337 | 16.904 |
| gm at ctl 2.5 V reaches up to 2.5 times the 25 uS condition of oscillation; schematic | at least 62.5 | uS | 56.279 missed | 56.218 missed | 48.067 missed | 47.964 missed | 68.962 | 68.773 | 59.133 missed | 58.787 missed | 56.728 missed | 56.669 missed | 48.433 missed | 48.359 missed | 69.455 | 69.3 | 59.475 missed | 59.247 missed |
| phase of gm at 100 kHz with ctl from 1.0 to 1.5 V, where the amplitude loop holds it; each degree of lag pulls f0 down by 1.75%; schematic | at least -1 | deg | -0.80568 | -0.80819 | -1.1684 missed | -1.1685 missed | -0.85649 | -0.86011 | -1.2512 missed | -1.252 missed | -0.76923 | -0.7723 | -1.1035 missed | -1.1044 missed | -0.81742 | -0.82167 | -1.1824 missed | -1.1841 missed |
| phase margin of the transconductor's input loops for a differential signal, both loops broken at their feedback gates; schematic | at least 45 | deg | 66.599 | 66.666 | 75.427 | 75.492 | 67.618 | 67.654 | 75.5 | 75.525 | 63.489 | 63.564 | 73.844 | 73.918 | 65.122 | 65.164 | 74.124 | 74.157 |
| phase margin of the transconductor's input loops for a common-mode signal; schematic | at least 45 | deg | 54.408 | 54.141 | 64.892 | 65.129 | 49.021 | 49.118 | 50.129 | 50.36 | 44.802 missed | 44.303 missed | 63.427 | 63.629 | 45.443 | 45.429 | 48.804 | 49.013 |
| phase margin of the transconductor's vmid reference buffer in its unity-gain loop; schematic | at least 45 | deg | 68.706 | 68.967 | 79.671 | 79.867 | 73.605 | 73.764 | 88.568 | 88.187 | 68.085 | 68.33 | 78.755 | 78.961 | 72.601 | 72.777 | 87.294 | 86.986 |
| closed-loop bandwidth of the buffer with its real load, which keeps the pull on f0 within the frequency budget; schematic | at least 7 | MHz | 7.1507 | 7.0791 | 8.4498 | 8.1734 | 20.904 | 21.263 | 16.572 | 16.827 | 7.3061 | 7.2248 | 16.068 | 16.234 | 21.5 | 21.86 | 16.322 | 16.492 |
| closed-loop bandwidth of the buffer at the typical corner; schematic | at least 10 | MHz | 7.1507 missed | 7.0791 missed | 8.4498 missed | 8.1734 missed | 20.904 | 21.263 | 16.572 | 16.827 | 7.3061 missed | 7.2248 missed | 16.068 | 16.234 | 21.5 | 21.86 | 16.322 | 16.492 |
| closed-loop gain error at 100 kHz, within the 5 mV that the amplitude budget gives the buffer; schematic | at least -1.25, at most 1.25 | % | -0.04312 | -0.06783 | -0.05756 | -0.09002 | -0.03173 | -0.05507 | -0.0431 | -0.074 | -0.03629 | -0.06611 | -0.08815 | -0.12648 | -0.02508 | -0.05291 | -0.06844 | -0.10421 |
| on-resistance of one transmission gate over 1.36 to 2.24 V; schematic | at most 100 | Ohm | 85.984 | 56.323 | 110.88 missed | 80.438 | 85.984 | 56.323 | 110.88 missed | 80.438 | 53.623 | 37.042 | 76.441 | 61.043 | 53.623 | 37.042 | 76.441 | 61.043 |
| R2 step from code 0 to 1, the largest step of the bank, which is 1.8% in frequency; schematic | at most 3.6 | % | 3.4014 | 3.4889 | 3.3625 | 3.4285 | 3.3611 | 3.4648 | 3.314 | 3.3929 | 3.478 | 3.519 | 3.4369 | 3.4724 | 3.4519 | 3.5011 | 3.4025 | 3.445 |
| held peak minus replica on a 400 mV sine, within the 11 mV that the amplitude budget gives the detector; schematic | at least -11, at most 11 | mV | -5.192 | -5.205 | 1.598 | 1.585 | -5.404 | -5.416 | 1.518 | 1.505 | -5.389 | -5.402 | 1.168 | 1.155 | -5.613 | -5.624 | 1.08 | 1.067 |
| hold-capacitor droop per cycle, about 5% of the amplitude so that the detector follows a falling sine; schematic | at least 10, at most 40 | mV | 16.83 | 16.83 | 17.115 | 17.115 | 20.49 | 20.49 | 20.84 | 20.835 | 17.085 | 17.085 | 17.395 | 17.4 | 20.8 | 20.805 | 21.175 | 21.18 |
| integrator output driven high by 100 mV of error reaches the top of the gm control range; schematic | at least 2.5 | V | 2.7871 | 2.9671 |  not measured | 2.8046 | 2.7948 | 2.9749 | 2.6261 | 2.8138 | 2.7112 |  not measured | 2.545 | 2.7213 | 2.7189 | 2.8879 | 2.5542 | 2.7307 |
| integrator output driven low by 100 mV of error reaches the bottom of the gm control range; schematic | at most 0.5 | V | 0.0016507 | 0.0016701 |  not measured | 3.1172e-05 | 0.0008933 | 0.00088494 | 2.802e-05 | 3.1175e-05 | 0.0017403 |  not measured | 8.7544e-05 | 0.00010889 | 0.0010295 | 0.0010328 | 8.7552e-05 | 0.0001089 |
| duty cycle of sq on a 400 mV sine through the level-down inverter, which shows a clean edge at each crossing; schematic | at least 45, at most 55 | % | 46.784 | 46.8 | 48.009 | 47.798 | 48.147 | 48.104 | 48.877 | 48.721 | 46.837 | 46.536 | 47.749 | 47.501 | 48.18 | 47.961 | 48.728 | 48.543 |

## Oscillator

The osc bench's figures, taken by measure/osc.py from the run's waveform, with the core from its extracted layout.

| Figure | Unit | ss_wcs_cold_3v0 | ss_wcs_cold_3v6 | ss_wcs_hot_3v0 | ss_wcs_hot_3v6 | ss_bcs_cold_3v0 | ss_bcs_cold_3v6 | ss_bcs_hot_3v0 | ss_bcs_hot_3v6 | ff_wcs_cold_3v0 | ff_wcs_cold_3v6 | ff_wcs_hot_3v0 | ff_wcs_hot_3v6 | ff_bcs_cold_3v0 | ff_bcs_cold_3v6 | ff_bcs_hot_3v0 | ff_bcs_hot_3v6 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| amplitude_mv | mV | 407.3 | 407.4 | 396 | 395.9 | 407.6 | 407.6 | 396.2 | 396.1 | 407.8 | 407.8 | 397.3 | 397.3 | 408 | 408 | 397.5 | 397.3 |
| envelope_ripple_pct | % | 0.3689 | 0.3207 | 0.1372 | 0.1608 | 0.07935 | 0.1062 | 0.05935 | 0.07577 | 0.2982 | 0.3188 | 0.2166 | 0.2399 | 0.07777 | 0.05042 | 0.04611 | 0.01899 |
| thd_pct | % | 0.3432 | 0.3777 | 0.1396 | 0.1669 | 0.4365 | 0.4751 | 0.2898 | 0.3266 | 0.3869 | 0.3912 | 0.1596 | 0.1652 | 0.4379 | 0.4558 | 0.2722 | 0.3061 |
| startup_ms | ms | 0.538 | 0.5474 | 0.2095 | 0.2088 | 0.4138 | 0.4049 | 0.1127 | 0.1216 | 0.5362 | 0.559 | 0.2619 | 0.301 | 0.4209 | 0.421 | 0.1582 | 0.1853 |
| startup_overshoot_pct | % | 0 | 0 | -0.002764 | 0 | -0.0001068 | 0 | 6.595 | -0.01025 | 0 | 0 | 0 | 0 | -0.002784 | -0.004575 | -0.0112 | 0 |
| settling_ms | ms | 0.6544 | 0.6507 | 0.3301 | 0.3561 | 0.5113 | 0.5023 | 0.1865 | 0.2137 | 0.6395 | 0.6622 | 0.4089 | 0.4346 | 0.5181 | 0.5182 | 0.2591 | 0.2955 |
| supply_ua | uA | 147.5 | 148.9 | 148.8 | 149.9 | 148.4 | 150 | 150.1 | 151.4 | 149 | 150.5 | 149.9 | 151.1 | 149.9 | 151.5 | 151.3 | 152.7 |
| freq_khz | kHz | 77.35 | 77.38 | 74.66 | 74.67 | 112.8 | 112.9 | 108.5 | 108.5 | 77.49 | 77.51 | 74.85 | 74.83 | 113.1 | 113.2 | 108.9 | 108.9 |
| dc_level_v | V | 1.801 | 1.801 | 1.801 | 1.801 | 1.801 | 1.801 | 1.801 | 1.801 | 1.8 | 1.8 | 1.801 | 1.801 | 1.801 | 1.8 | 1.801 | 1.801 |

## Stops and failures

| Crossing | Bench | Failure | Run folder |
|---|---|---|---|
| ss_wcs_cold_3v0 | | signoff sim exit 1: row integrator_swing_low, met on the schematic: 0.001650711 V (at most 0.5) at ss_wcs_cold_3v0 / row comparator_duty, met on the schematic: 46.78445 % (at least 45, at most 55) at ss_wcs_cold_3v0 / Not a sign-off. Schematic of bias, peak_detector, integrator, comparator, level_down and 2 more; runs in build/crossings/ss_wcs_cold_3v0/spec | build/crossings/ss_wcs_cold_3v0 |
| ss_wcs_cold_3v6 | | signoff sim exit 1: row integrator_swing_low, met on the schematic: 0.001670107 V (at most 0.5) at ss_wcs_cold_3v6 / row comparator_duty, met on the schematic: 46.8001 % (at least 45, at most 55) at ss_wcs_cold_3v6 / Not a sign-off. Schematic of bias, peak_detector, integrator, comparator, level_down and 2 more; runs in build/crossings/ss_wcs_cold_3v6/spec | build/crossings/ss_wcs_cold_3v6 |
| ss_wcs_hot_3v0 | | signoff sim exit 1: row integrator_swing_low, not measured: 1 of 1 runs gave no value: at ss_wcs_hot_3v0, the measure crossover_hz, crossover_phase found nothing, and other figures rest on it; see build/crossings/ss_wcs_hot_3v0/spec/integrator/ss_wcs_hot_3v0/run.log / row comparator_duty, met on the schematic: 48.0092 % (at least 45, at most 55) at ss_wcs_hot_3v0 / Not a sign-off. Schematic of bias, peak_detector, integrator, comparator, level_down and 2 more; runs in build/crossings/ss_wcs_hot_3v0/spec | build/crossings/ss_wcs_hot_3v0 |
| ss_wcs_hot_3v6 | | signoff sim exit 1: row integrator_swing_low, met on the schematic: 3.117214e-05 V (at most 0.5) at ss_wcs_hot_3v6 / row comparator_duty, met on the schematic: 47.7978 % (at least 45, at most 55) at ss_wcs_hot_3v6 / Not a sign-off. Schematic of bias, peak_detector, integrator, comparator, level_down and 2 more; runs in build/crossings/ss_wcs_hot_3v6/spec | build/crossings/ss_wcs_hot_3v6 |
| ss_bcs_hot_3v0 | | signoff sim exit 1: row integrator_swing_low, met on the schematic: 2.801994e-05 V (at most 0.5) at ss_bcs_hot_3v0 / row comparator_duty, met on the schematic: 48.8772 % (at least 45, at most 55) at ss_bcs_hot_3v0 / Not a sign-off. Schematic of bias, peak_detector, integrator, comparator, level_down and 2 more; runs in build/crossings/ss_bcs_hot_3v0/spec | build/crossings/ss_bcs_hot_3v0 |
| ss_bcs_hot_3v6 | | signoff sim exit 1: row integrator_swing_low, met on the schematic: 3.117514e-05 V (at most 0.5) at ss_bcs_hot_3v6 / row comparator_duty, met on the schematic: 48.7212 % (at least 45, at most 55) at ss_bcs_hot_3v6 / Not a sign-off. Schematic of bias, peak_detector, integrator, comparator, level_down and 2 more; runs in build/crossings/ss_bcs_hot_3v6/spec | build/crossings/ss_bcs_hot_3v6 |
| ff_wcs_cold_3v0 | osc | timestep too small at 0.2319 ms, trouble with node vref | build/crossings/ff_wcs_cold_3v0/spec/osc/ff_wcs_cold_3v0_ctl_start_2.5_en_at_1n_tstop_1.3m |
| ff_wcs_cold_3v0 | | signoff sim exit 1: row integrator_swing_low, met on the schematic: 0.001740287 V (at most 0.5) at ff_wcs_cold_3v0 / row comparator_duty, met on the schematic: 46.8371 % (at least 45, at most 55) at ff_wcs_cold_3v0 / Not a sign-off. Schematic of bias, peak_detector, integrator, comparator, level_down and 2 more; runs in build/crossings/ff_wcs_cold_3v0/spec | build/crossings/ff_wcs_cold_3v0 |
| ff_wcs_cold_3v6 | osc | timestep too small at 0.0001502 ms, trouble with node vref | build/crossings/ff_wcs_cold_3v6/spec/osc/ff_wcs_cold_3v6_ctl_start_2.5_en_at_1n_tstop_1.3m |
| ff_wcs_cold_3v6 | | signoff sim exit 1: row integrator_swing_low, not measured: 1 of 1 runs gave no value: at ff_wcs_cold_3v6, the measure crossover_hz, crossover_phase found nothing, and other figures rest on it; see build/crossings/ff_wcs_cold_3v6/spec/integrator/ff_wcs_cold_3v6/run.log / row comparator_duty, met on the schematic: 46.5361 % (at least 45, at most 55) at ff_wcs_cold_3v6 / Not a sign-off. Schematic of bias, peak_detector, integrator, comparator, level_down and 2 more; runs in build/crossings/ff_wcs_cold_3v6/spec | build/crossings/ff_wcs_cold_3v6 |
| ff_wcs_hot_3v0 | | signoff sim exit 1: row integrator_swing_low, met on the schematic: 8.754387e-05 V (at most 0.5) at ff_wcs_hot_3v0 / row comparator_duty, met on the schematic: 47.7488 % (at least 45, at most 55) at ff_wcs_hot_3v0 / Not a sign-off. Schematic of bias, peak_detector, integrator, comparator, level_down and 2 more; runs in build/crossings/ff_wcs_hot_3v0/spec | build/crossings/ff_wcs_hot_3v0 |
| ff_wcs_hot_3v6 | | signoff sim exit 1: row integrator_swing_low, met on the schematic: 0.0001088891 V (at most 0.5) at ff_wcs_hot_3v6 / row comparator_duty, met on the schematic: 47.5011 % (at least 45, at most 55) at ff_wcs_hot_3v6 / Not a sign-off. Schematic of bias, peak_detector, integrator, comparator, level_down and 2 more; runs in build/crossings/ff_wcs_hot_3v6/spec | build/crossings/ff_wcs_hot_3v6 |
| ff_bcs_cold_3v0 | osc | timestep too small at 0.0001516 ms, trouble with node vref | build/crossings/ff_bcs_cold_3v0/spec/osc/ff_bcs_cold_3v0_ctl_start_2.5_en_at_1n_tstop_1.3m |
| ff_bcs_cold_3v0 | | signoff sim exit 1: row integrator_swing_low, met on the schematic: 0.0010295 V (at most 0.5) at ff_bcs_cold_3v0 / row comparator_duty, met on the schematic: 48.1802 % (at least 45, at most 55) at ff_bcs_cold_3v0 / Not a sign-off. Schematic of bias, peak_detector, integrator, comparator, level_down and 2 more; runs in build/crossings/ff_bcs_cold_3v0/spec | build/crossings/ff_bcs_cold_3v0 |
| ff_bcs_cold_3v6 | osc | timestep too small at 0.02359 ms, trouble with node vref | build/crossings/ff_bcs_cold_3v6/spec/osc/ff_bcs_cold_3v6_ctl_start_2.5_en_at_1n_tstop_1.3m |
| ff_bcs_cold_3v6 | | signoff sim exit 1: row integrator_swing_low, met on the schematic: 0.00103276 V (at most 0.5) at ff_bcs_cold_3v6 / row comparator_duty, met on the schematic: 47.9612 % (at least 45, at most 55) at ff_bcs_cold_3v6 / Not a sign-off. Schematic of bias, peak_detector, integrator, comparator, level_down and 2 more; runs in build/crossings/ff_bcs_cold_3v6/spec | build/crossings/ff_bcs_cold_3v6 |
| ff_bcs_hot_3v0 | | signoff sim exit 1: row integrator_swing_low, met on the schematic: 8.755159e-05 V (at most 0.5) at ff_bcs_hot_3v0 / row comparator_duty, met on the schematic: 48.72805 % (at least 45, at most 55) at ff_bcs_hot_3v0 / Not a sign-off. Schematic of bias, peak_detector, integrator, comparator, level_down and 2 more; runs in build/crossings/ff_bcs_hot_3v0/spec | build/crossings/ff_bcs_hot_3v0 |
| ff_bcs_hot_3v6 | | signoff sim exit 1: row integrator_swing_low, met on the schematic: 0.0001088975 V (at most 0.5) at ff_bcs_hot_3v6 / row comparator_duty, met on the schematic: 48.5431 % (at least 45, at most 55) at ff_bcs_hot_3v6 / Not a sign-off. Schematic of bias, peak_detector, integrator, comparator, level_down and 2 more; runs in build/crossings/ff_bcs_hot_3v6/spec | build/crossings/ff_bcs_hot_3v6 |

## Runs

| Crossing | Benches | signoff sim exit | Minutes | Run folder |
|---|---|---|---|---|
| ss_wcs_cold_3v0 | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 1 | 27.0 | build/crossings/ss_wcs_cold_3v0 |
| ss_wcs_cold_3v6 | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 1 | 27.5 | build/crossings/ss_wcs_cold_3v6 |
| ss_wcs_hot_3v0 | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 1 | 27.7 | build/crossings/ss_wcs_hot_3v0 |
| ss_wcs_hot_3v6 | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 1 | 26.6 | build/crossings/ss_wcs_hot_3v6 |
| ss_bcs_cold_3v0 | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 0 | 29.3 | build/crossings/ss_bcs_cold_3v0 |
| ss_bcs_cold_3v6 | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 0 | 29.3 | build/crossings/ss_bcs_cold_3v6 |
| ss_bcs_hot_3v0 | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 1 | 26.3 | build/crossings/ss_bcs_hot_3v0 |
| ss_bcs_hot_3v6 | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 1 | 26.7 | build/crossings/ss_bcs_hot_3v6 |
| ff_wcs_cold_3v0 | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 1 | 13.1 | build/crossings/ff_wcs_cold_3v0 |
| ff_wcs_cold_3v6 | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 1 | 12.4 | build/crossings/ff_wcs_cold_3v6 |
| ff_wcs_hot_3v0 | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 1 | 18.0 | build/crossings/ff_wcs_hot_3v0 |
| ff_wcs_hot_3v6 | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 1 | 17.3 | build/crossings/ff_wcs_hot_3v6 |
| ff_bcs_cold_3v0 | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 1 | 15.2 | build/crossings/ff_bcs_cold_3v0 |
| ff_bcs_cold_3v6 | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 1 | 15.8 | build/crossings/ff_bcs_cold_3v6 |
| ff_bcs_hot_3v0 | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 1 | 18.0 | build/crossings/ff_bcs_hot_3v0 |
| ff_bcs_hot_3v6 | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 1 | 17.9 | build/crossings/ff_bcs_hot_3v6 |
