# Crossing runs

The sign-off corners pair slow transistors with slow passives, cold and at low supply, and fast with fast, hot and at high supply. The crossings below take every pairing of ss and ff transistors with wcs and bcs passives (resistors, capacitors and bipolars together), at -40 and 125 C and at 3.0 and 3.6 V, with vddd at 1.08 and 1.32 V as at the sign-off corners. At each crossing the shortest bench of every block, the stability bench and the osc bench with its rows' variants are run once with `signoff sim benches/crossings.toml BENCH --corner NAME --samples 0`, without mismatch.

This record is written by `make crossings` (measure/crossings.py). It ran on revision d638ff89488f, started 2026-12-26 11:57 UTC. Rerun it after a change to the circuits or benches, and commit the new record.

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
| amplitude lock: spread of the last 20 cycle amplitudes, transistors | at most 1 | % | 0.36149 | 0.33999 | 0.11532 | 0.13415 | 0.043189 | 0.032448 | 0.012184 | 0.016744 | 0.30325 | 0.34023 | 0.19248 | 0.18873 | 0.034884 | 0.037723 | 0.015819 | 0.016347 |
| amplitude lock at every corner, transistors | at most 1 | % | 0.36149 | 0.33999 | 0.11532 | 0.13415 | 0.043189 | 0.032448 | 0.012184 | 0.016744 | 0.30325 | 0.34023 | 0.19248 | 0.18873 | 0.034884 | 0.037723 | 0.015819 | 0.016347 |
| untrimmed settled peak amplitude at the output into 10 pF and 100 kOhm; transistors | at least 360, at most 440 | mV | 407.2 | 407.24 | 395.93 | 395.77 | 407.41 | 407.4 | 395.87 | 395.75 | 407.73 | 407.69 | 397.31 | 397.18 | 407.83 | 407.82 | 397.3 | 397.2 |
| THD of the settled output over 20 cycles; extracted layout of the core | at most 2 | % | 0.35882 | 0.39697 | 0.1581 | 0.18928 | 0.49298 | 0.53293 | 0.33805 | 0.37663 | 0.39943 | 0.41244 | 0.17311 | 0.18565 | 0.48729 | 0.50841 | 0.31496 | 0.35171 |
| stretch goal for the THD | at most 1 | % | 0.35882 | 0.39697 | 0.1581 | 0.18928 | 0.49298 | 0.53293 | 0.33805 | 0.37663 | 0.39943 | 0.41244 | 0.17311 | 0.18565 | 0.48729 | 0.50841 | 0.31496 | 0.35171 |
| time from enable until every later cycle holds at least 90% of the final amplitude; transistors | at most 2 | ms | 0.55071 | 0.54724 | 0.19612 | 0.20878 | 0.41362 | 0.40466 | 0.10354 | 0.11244 | 0.53591 | 0.55886 | 0.22179 | 0.27423 | 0.4207 | 0.42079 | 0.11227 | 0.16697 |
| mean vdd current with the oscillator settled; transistors | at most 200 | uA | 147.52 | 149.04 | 148.83 | 149.98 | 148.45 | 150.16 | 150.19 | 151.59 | 149.05 | 150.74 | 150.01 | 151.3 | 150.02 | 151.92 | 151.41 | 152.97 |
| phase margin of the VD-DIBA output buffer in its unity-gain loop with its real load; transistors | at least 45 | deg | 79.595 | 80.191 | 72.154 | 72.643 | 55.671 | 55.891 | 50.262 | 50.564 | 78.891 | 79.635 |  not measured | 70.663 | 54.818 | 55.236 | 48.927 | 49.293 |
| phase margin of the Miller OTA in its integrator loop; transistors | at least 45 | deg | 144.78 | 93.486 | 88.888 | 88.915 | 89.573 | 89.638 | 85.656 | 85.687 | 93.936 | 94.016 |  not measured | 89.286 | 90.009 | 90.079 | 85.973 | 86.024 |
| mean gm control over the last 20 cycles, inside the control range, so that the loop does not rest on a rail or on the clamp; transistors | at least 0.5, at most 2.5 | V | 1.1767 | 1.1854 | 0.99615 | 1.0113 | 1.1672 | 1.1794 | 0.97467 | 0.99598 | 1.1865 | 1.195 | 1.0136 | 1.0277 | 1.1777 | 1.1896 | 0.99367 | 1.0136 |
| slope of the gm control over the last 20 cycles; 0.01 V/ms is the integrator's response to about 2 mV of amplitude error, so a larger slope means the loop is still moving; transistors | at least -0.01, at most 0.01 | V/ms | 4.6751e-05 | 4.9268e-05 | 6.3755e-06 | -5.7985e-06 | 2.6564e-05 | 3.8557e-05 | -5.0116e-05 | 7.2639e-06 | 2.2747e-05 | 1.8246e-05 | 2.6339e-05 | -2.0197e-05 | 1.9041e-05 | 2.2151e-05 | 3.0187e-06 | -9.5336e-06 |
| largest cycle amplitude after en over the settled amplitude, minus one, so that the first cycles stay within 10% above it; a sine that approaches from below reads zero or a little under; transistors | at most 10 | % | 0 | 0 | 0 | 0 | -1.8348e-05 | -0.00044509 | 9.5918 | 4.7588 | 0 | 0 | 0 | 0 | 0 | -0.00075398 | 0 | -0.00025033 |
| mean of out over the last 20 cycles, 0.818 vref by R1 and the buffer, within 100 mV so that a sensor's bias and the comparator's mid level hold; transistors | at least 1.7, at most 1.9 | V | 1.8013 | 1.801 | 1.8014 | 1.8011 | 1.8014 | 1.8011 | 1.8014 | 1.8012 | 1.8003 | 1.8 | 1.8007 | 1.8006 | 1.8007 | 1.8003 | 1.8009 | 1.8008 |
| mean vdd current with en low, over the second half of the time before en, with the 100 kOhm and 10 pF load on out; transistors | at most 5 | uA | 0.17881 | 0.24816 | 0.31893 | 0.41706 | 0.2918 | 0.40623 | 0.50947 | 0.66999 | 0.19676 | 0.27023 | 0.3397 | 0.44825 | 0.31761 | 0.43722 | 0.53032 | 0.70414 |
| time until every cycle stays within 5% of the final amplitude, started with the gm control at the top of its range and en high; transistors | at most 2 | ms | 0.87987 | 0.8677 | 0.39207 | 0.86357 | 0.67947 | 0.57295 | 0.34969 | 0.48851 | 0.78382 | 0.72485 | 0.36338 | 0.80727 | 0.67485 | 0.59569 | 0.34605 | 0.39346 |
| slope of the gm control over the last 20 cycles of the same run, which ends 1.3 ms after en, so that the loop is locked by then; transistors | at least -0.01, at most 0.01 | V/ms | 0.00022291 | 0.00019432 | 6.3179e-06 | -0.00014648 | 9.2593e-05 | 2.0745e-05 | 2.9727e-05 | 5.0653e-05 | 5.0955e-05 | 8.0031e-06 | -7.2191e-06 | -0.0001489 | 8.2484e-05 | 4.5699e-05 | -1.4855e-05 | 1.098e-05 |
| every bias output within 1% of its final current after en rises, a hundredth of the 1 ms start-up budget; schematic | at most 10 | us | 1.0087 | 1.104 | 0.82818 | 0.87233 | 1.0004 | 1.0937 | 0.82416 | 0.86769 | 0.93596 | 0.97523 | 0.80713 | 0.8938 | 0.93082 | 0.97071 | 0.80315 | 0.88912 |
| worst output current against its share of the pin current, outputs swept over 0.5 to 2.0 V; schematic | at most 5 | % | 0.081191 | 0.12786 | 0.1394 | 0.19928 | 0.11929 | 0.18773 | 0.26628 | 0.37806 | 0.1026 | 0.15277 | 0.14826 | 0.20958 | 0.143 | 0.21689 | 0.28363 | 0.39601 |
| least output resistance at z over 1.36 to 2.24 V and every gm setting; schematic | at least 10 | MOhm | 11.752 | 15.587 | 0.67115 missed | 18.163 | 12.656 | 15.769 | 0.57128 missed | 18.035 | 10.558 | 14.566 | 0.23378 missed | 16.945 | 11.43 | 14.699 | 0.1758 missed | 16.749 |
| gm at ctl 0.5 V reaches down to 0.7 times the 25 uS condition of oscillation; schematic | at most 17.5 | uS | 7.6198 | 7.4385 | 14.307 | 14.033 | 9.5795 | 9.2812 | 17.927 missed | 17.478 | 7.1564 | 6.9862 | 13.853 | 13.587 | 8.9817 | 8.7033 | 17.337 | 16.904 |
| gm at ctl 2.5 V reaches up to 2.5 times the 25 uS condition of oscillation; schematic | at least 62.5 | uS | 56.279 missed | 56.218 missed | 48.067 missed | 47.964 missed | 68.962 | 68.773 | 59.133 missed | 58.787 missed | 56.728 missed | 56.669 missed | 48.433 missed | 48.359 missed | 69.455 | 69.3 | 59.475 missed | 59.247 missed |
| phase of gm at 100 kHz with ctl from 1.0 to 1.5 V, where the amplitude loop holds it; each degree of lag pulls f0 down by 1.75%; schematic | at least -1 | deg | -0.80568 | -0.80819 | -1.1684 missed | -1.1685 missed | -0.85649 | -0.86011 | -1.2512 missed | -1.252 missed | -0.76923 | -0.7723 | -1.1035 missed | -1.1044 missed | -0.81742 | -0.82167 | -1.1824 missed | -1.1841 missed |
| phase margin of the transconductor's input loops for a differential signal, both loops broken at their feedback gates; schematic | at least 45 | deg | 66.599 | 66.666 | 75.427 | 75.492 | 67.618 | 67.654 | 75.5 | 75.525 | 63.489 | 63.564 |  not measured | 73.916 | 65.122 | 65.164 | 74.123 | 74.157 |
| phase margin of the transconductor's input loops for a common-mode signal; schematic | at least 45 | deg | 54.408 | 54.141 | 64.891 | 65.129 | 49.021 | 49.118 | 50.129 | 50.36 | 44.802 missed | 44.303 missed |  not measured | 63.625 | 45.443 | 45.429 | 48.803 | 49.013 |
| phase margin of the transconductor's vmid reference buffer in its unity-gain loop; schematic | at least 45 | deg | 68.706 | 68.967 | 79.67 | 79.866 | 73.605 | 73.764 | 88.568 | 88.187 | 68.085 | 68.33 |  not measured | 78.959 | 72.601 | 72.777 | 87.292 | 86.985 |
| closed-loop bandwidth of the buffer with its real load, which keeps the pull on f0 within the frequency budget; schematic | at least 7 | MHz | 7.1507 | 7.0791 | 8.4498 | 8.1734 | 20.904 | 21.263 | 16.572 | 16.827 | 7.3061 | 7.2248 | 16.068 | 16.234 | 21.5 | 21.86 | 16.322 | 16.492 |
| closed-loop bandwidth of the buffer at the typical corner; schematic | at least 10 | MHz | 7.1507 missed | 7.0791 missed | 8.4498 missed | 8.1734 missed | 20.904 | 21.263 | 16.572 | 16.827 | 7.3061 missed | 7.2248 missed | 16.068 | 16.234 | 21.5 | 21.86 | 16.322 | 16.492 |
| closed-loop gain error at 100 kHz, within the 5 mV that the amplitude budget gives the buffer; schematic | at least -1.25, at most 1.25 | % | -0.04312 | -0.06783 | -0.05756 | -0.09002 | -0.03173 | -0.05507 | -0.0431 | -0.074 | -0.03629 | -0.06611 | -0.08815 | -0.12648 | -0.02508 | -0.05291 | -0.06844 | -0.10421 |
| on-resistance of one transmission gate over 1.36 to 2.24 V; schematic | at most 100 | Ohm | 85.984 | 56.323 | 110.88 missed | 80.438 | 85.984 | 56.323 | 110.88 missed | 80.438 | 53.623 | 37.042 | 76.441 | 61.043 | 53.623 | 37.042 | 76.441 | 61.043 |
| R2 step from code 0 to 1, the largest step of the bank, which is 1.8% in frequency; schematic | at most 3.6 | % | 3.4014 | 3.4889 | 3.3625 | 3.4285 | 3.3611 | 3.4648 | 3.314 | 3.3929 | 3.478 | 3.519 | 3.4369 | 3.4724 | 3.4519 | 3.5011 | 3.4025 | 3.445 |
| held peak minus replica on a 400 mV sine, within the 11 mV that the amplitude budget gives the detector; schematic | at least -11, at most 11 | mV | -5.192 | -5.205 | 1.598 | 1.585 | -5.403 | -5.416 | 1.519 | 1.505 | -5.389 | -5.402 | 1.168 | 1.155 | -5.612 | -5.624 | 1.08 | 1.067 |
| hold-capacitor droop per cycle, about 5% of the amplitude so that the detector follows a falling sine; schematic | at least 10, at most 40 | mV | 16.83 | 16.83 | 17.115 | 17.115 | 20.49 | 20.49 | 20.84 | 20.835 | 17.085 | 17.085 | 17.395 | 17.4 | 20.8 | 20.805 | 21.175 | 21.18 |
| integrator output driven high by 100 mV of error reaches the top of the gm control range; schematic | at least 2.5 | V | 2.7872 | 2.9672 | 2.6173 | 2.805 | 2.795 | 2.9751 | 2.6266 | 2.8144 | 2.7113 | 2.8802 | 2.5453 | 2.7216 | 2.7191 | 2.8881 | 2.5547 | 2.7312 |
| integrator output driven low by 100 mV of error reaches the bottom of the gm control range; schematic | at most 0.5 | V | 0.0016514 | 0.0016708 | 2.8021e-05 | 3.1177e-05 | 0.00089406 | 0.00088569 | 2.8025e-05 | 3.118e-05 | 0.001741 | 0.0017676 | 8.7547e-05 | 0.00010889 | 0.0010302 | 0.0010335 | 8.7555e-05 | 0.0001089 |
| duty cycle of sq on a 400 mV sine through the level-down inverter, which shows a clean edge at each crossing; schematic | at least 45, at most 55 | % | 50.011 | 49.931 | 50.025 | 49.954 | 50.008 | 49.928 | 50.026 | 49.955 | 49.981 | 49.897 | 49.983 | 49.906 | 49.979 | 49.895 | 49.985 | 49.908 |

## Oscillator

The osc bench's figures, taken by measure/osc.py from the run's waveform, with the core from its extracted layout.

| Figure | Unit | ss_wcs_cold_3v0 | ss_wcs_cold_3v6 | ss_wcs_hot_3v0 | ss_wcs_hot_3v6 | ss_bcs_cold_3v0 | ss_bcs_cold_3v6 | ss_bcs_hot_3v0 | ss_bcs_hot_3v6 | ff_wcs_cold_3v0 | ff_wcs_cold_3v6 | ff_wcs_hot_3v0 | ff_wcs_hot_3v6 | ff_bcs_cold_3v0 | ff_bcs_cold_3v6 | ff_bcs_hot_3v0 | ff_bcs_hot_3v6 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| amplitude_mv | mV | 407.2 | 407.2 | 395.9 | 395.8 | 407.4 | 407.4 | 395.9 | 395.8 | 407.7 | 407.7 | 397.3 | 397.2 | 407.8 | 407.8 | 397.3 | 397.2 |
| envelope_ripple_pct | % | 0.3615 | 0.34 | 0.1153 | 0.1341 | 0.04319 | 0.03245 | 0.01218 | 0.01674 | 0.3032 | 0.3402 | 0.1925 | 0.1887 | 0.03488 | 0.03772 | 0.01582 | 0.01635 |
| thd_pct | % | 0.3588 | 0.397 | 0.1581 | 0.1893 | 0.493 | 0.5329 | 0.3381 | 0.3766 | 0.3994 | 0.4124 | 0.1731 | 0.1856 | 0.4873 | 0.5084 | 0.315 | 0.3517 |
| startup_ms | ms | 0.5507 | 0.5472 | 0.1961 | 0.2088 | 0.4136 | 0.4047 | 0.1035 | 0.1124 | 0.5359 | 0.5589 | 0.2218 | 0.2742 | 0.4207 | 0.4208 | 0.1123 | 0.167 |
| startup_overshoot_pct | % | 0 | 0 | 0 | 0 | -1.835e-05 | -0.0004451 | 9.592 | 4.759 | 0 | 0 | 0 | 0 | 0 | -0.000754 | 0 | -0.0002503 |
| settling_ms | ms | 0.667 | 0.6635 | 0.2898 | 0.3293 | 0.511 | 0.502 | 0.1128 | 0.1953 | 0.652 | 0.6749 | 0.3954 | 0.4212 | 0.5178 | 0.5091 | 0.2316 | 0.2679 |
| supply_ua | uA | 147.5 | 149 | 148.8 | 150 | 148.5 | 150.2 | 150.2 | 151.6 | 149 | 150.7 | 150 | 151.3 | 150 | 151.9 | 151.4 | 153 |
| freq_khz | kHz | 77.37 | 77.4 | 74.68 | 74.69 | 112.9 | 112.9 | 108.6 | 108.6 | 77.51 | 77.53 | 74.87 | 74.85 | 113.2 | 113.2 | 108.9 | 108.9 |
| dc_level_v | V | 1.801 | 1.801 | 1.801 | 1.801 | 1.801 | 1.801 | 1.801 | 1.801 | 1.8 | 1.8 | 1.801 | 1.801 | 1.801 | 1.8 | 1.801 | 1.801 |

## Stops and failures

| Crossing | Bench | Failure | Run folder |
|---|---|---|---|
| ss_wcs_cold_3v0 | | signoff sim exit 1: row integrator_swing_low, met on the schematic: 0.001651432 V (at most 0.5) at ss_wcs_cold_3v0 / row comparator_duty, met on the schematic: 50.0105 % (at least 45, at most 55) at ss_wcs_cold_3v0 / Not a sign-off. Schematic of bias, peak_detector, integrator, comparator, level_down and 2 more; runs in build/crossings/ss_wcs_cold_3v0/spec | build/crossings/ss_wcs_cold_3v0 |
| ss_wcs_cold_3v6 | | signoff sim exit 1: row integrator_swing_low, met on the schematic: 0.001670815 V (at most 0.5) at ss_wcs_cold_3v6 / row comparator_duty, met on the schematic: 49.931 % (at least 45, at most 55) at ss_wcs_cold_3v6 / Not a sign-off. Schematic of bias, peak_detector, integrator, comparator, level_down and 2 more; runs in build/crossings/ss_wcs_cold_3v6/spec | build/crossings/ss_wcs_cold_3v6 |
| ss_wcs_hot_3v0 | | signoff sim exit 1: row integrator_swing_low, met on the schematic: 2.80214e-05 V (at most 0.5) at ss_wcs_hot_3v0 / row comparator_duty, met on the schematic: 50.0253 % (at least 45, at most 55) at ss_wcs_hot_3v0 / Not a sign-off. Schematic of bias, peak_detector, integrator, comparator, level_down and 2 more; runs in build/crossings/ss_wcs_hot_3v0/spec | build/crossings/ss_wcs_hot_3v0 |
| ss_wcs_hot_3v6 | | signoff sim exit 1: row integrator_swing_low, met on the schematic: 3.117666e-05 V (at most 0.5) at ss_wcs_hot_3v6 / row comparator_duty, met on the schematic: 49.954 % (at least 45, at most 55) at ss_wcs_hot_3v6 / Not a sign-off. Schematic of bias, peak_detector, integrator, comparator, level_down and 2 more; runs in build/crossings/ss_wcs_hot_3v6/spec | build/crossings/ss_wcs_hot_3v6 |
| ss_bcs_hot_3v0 | | signoff sim exit 1: row integrator_swing_low, met on the schematic: 2.802456e-05 V (at most 0.5) at ss_bcs_hot_3v0 / row comparator_duty, met on the schematic: 50.0257 % (at least 45, at most 55) at ss_bcs_hot_3v0 / Not a sign-off. Schematic of bias, peak_detector, integrator, comparator, level_down and 2 more; runs in build/crossings/ss_bcs_hot_3v0/spec | build/crossings/ss_bcs_hot_3v0 |
| ss_bcs_hot_3v6 | | signoff sim exit 1: row integrator_swing_low, met on the schematic: 3.11804e-05 V (at most 0.5) at ss_bcs_hot_3v6 / row comparator_duty, met on the schematic: 49.9546 % (at least 45, at most 55) at ss_bcs_hot_3v6 / Not a sign-off. Schematic of bias, peak_detector, integrator, comparator, level_down and 2 more; runs in build/crossings/ss_bcs_hot_3v6/spec | build/crossings/ss_bcs_hot_3v6 |
| ff_wcs_cold_3v0 | | signoff sim exit 1: row integrator_swing_low, met on the schematic: 0.001740973 V (at most 0.5) at ff_wcs_cold_3v0 / row comparator_duty, met on the schematic: 49.9809 % (at least 45, at most 55) at ff_wcs_cold_3v0 / Not a sign-off. Schematic of bias, peak_detector, integrator, comparator, level_down and 2 more; runs in build/crossings/ff_wcs_cold_3v0/spec | build/crossings/ff_wcs_cold_3v0 |
| ff_wcs_cold_3v6 | | signoff sim exit 1: row integrator_swing_low, met on the schematic: 0.001767561 V (at most 0.5) at ff_wcs_cold_3v6 / row comparator_duty, met on the schematic: 49.8971 % (at least 45, at most 55) at ff_wcs_cold_3v6 / Not a sign-off. Schematic of bias, peak_detector, integrator, comparator, level_down and 2 more; runs in build/crossings/ff_wcs_cold_3v6/spec | build/crossings/ff_wcs_cold_3v6 |
| ff_wcs_hot_3v0 | | signoff sim exit 1: row integrator_swing_low, met on the schematic: 8.754717e-05 V (at most 0.5) at ff_wcs_hot_3v0 / row comparator_duty, met on the schematic: 49.9834 % (at least 45, at most 55) at ff_wcs_hot_3v0 / Not a sign-off. Schematic of bias, peak_detector, integrator, comparator, level_down and 2 more; runs in build/crossings/ff_wcs_hot_3v0/spec | build/crossings/ff_wcs_hot_3v0 |
| ff_wcs_hot_3v6 | | signoff sim exit 1: row integrator_swing_low, met on the schematic: 0.0001088919 V (at most 0.5) at ff_wcs_hot_3v6 / row comparator_duty, met on the schematic: 49.906 % (at least 45, at most 55) at ff_wcs_hot_3v6 / Not a sign-off. Schematic of bias, peak_detector, integrator, comparator, level_down and 2 more; runs in build/crossings/ff_wcs_hot_3v6/spec | build/crossings/ff_wcs_hot_3v6 |
| ff_bcs_hot_3v0 | | signoff sim exit 1: row integrator_swing_low, met on the schematic: 8.755495e-05 V (at most 0.5) at ff_bcs_hot_3v0 / row comparator_duty, met on the schematic: 49.9854 % (at least 45, at most 55) at ff_bcs_hot_3v0 / Not a sign-off. Schematic of bias, peak_detector, integrator, comparator, level_down and 2 more; runs in build/crossings/ff_bcs_hot_3v0/spec | build/crossings/ff_bcs_hot_3v0 |
| ff_bcs_hot_3v6 | | signoff sim exit 1: row integrator_swing_low, met on the schematic: 0.0001089006 V (at most 0.5) at ff_bcs_hot_3v6 / row comparator_duty, met on the schematic: 49.9084 % (at least 45, at most 55) at ff_bcs_hot_3v6 / Not a sign-off. Schematic of bias, peak_detector, integrator, comparator, level_down and 2 more; runs in build/crossings/ff_bcs_hot_3v6/spec | build/crossings/ff_bcs_hot_3v6 |

## Runs

| Crossing | Benches | signoff sim exit | Minutes | Run folder |
|---|---|---|---|---|
| ss_wcs_cold_3v0 | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 1 | 19.8 | build/crossings/ss_wcs_cold_3v0 |
| ss_wcs_cold_3v6 | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 1 | 19.6 | build/crossings/ss_wcs_cold_3v6 |
| ss_wcs_hot_3v0 | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 1 | 19.9 | build/crossings/ss_wcs_hot_3v0 |
| ss_wcs_hot_3v6 | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 1 | 19.6 | build/crossings/ss_wcs_hot_3v6 |
| ss_bcs_cold_3v0 | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 0 | 25.1 | build/crossings/ss_bcs_cold_3v0 |
| ss_bcs_cold_3v6 | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 0 | 26.0 | build/crossings/ss_bcs_cold_3v6 |
| ss_bcs_hot_3v0 | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 1 | 24.5 | build/crossings/ss_bcs_hot_3v0 |
| ss_bcs_hot_3v6 | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 1 | 24.1 | build/crossings/ss_bcs_hot_3v6 |
| ff_wcs_cold_3v0 | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 1 | 19.6 | build/crossings/ff_wcs_cold_3v0 |
| ff_wcs_cold_3v6 | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 1 | 19.1 | build/crossings/ff_wcs_cold_3v6 |
| ff_wcs_hot_3v0 | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 1 | 18.5 | build/crossings/ff_wcs_hot_3v0 |
| ff_wcs_hot_3v6 | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 1 | 18.8 | build/crossings/ff_wcs_hot_3v6 |
| ff_bcs_cold_3v0 | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 0 | 25.1 | build/crossings/ff_bcs_cold_3v0 |
| ff_bcs_cold_3v6 | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 0 | 26.1 | build/crossings/ff_bcs_cold_3v6 |
| ff_bcs_hot_3v0 | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 1 | 23.1 | build/crossings/ff_bcs_hot_3v0 |
| ff_bcs_hot_3v6 | bias, transconductor_gm, buffer_ac, trim_bank, peak_detector, integrator, comparator, stability, osc | 1 | 22.5 | build/crossings/ff_bcs_hot_3v6 |
