# Mismatch robustness

The osc bench is run at tt (3.3 V, 27 C) under mismatch draws that CI does not make. CI's amplitude_mismatch row runs the first ten draws of the default seed. This record runs 20 draws of seed 2, with `signoff sim signoff/bianco_sine.toml osc --corner tt --samples 20 --seed 2`, with the core from its extracted layout and every other block from its schematic. The nominal run without mismatch comes first for reference.

This record is written by `make robustness` (measure/robustness.py). It ran on revision 8ce02425a881, started 2026-12-27 14:28 UTC, and took 53 minutes with 4 runs at a time. signoff sim exited with 0.

## Runs

Figures are taken by measure/osc.py from each run's waveform. The amplitude row of the specification holds each draw to 360 to 440 mV.

| Run | Seed | amplitude_mv (mV) | envelope_ripple_pct (%) | startup_ms (ms) | startup_overshoot_pct (%) | settling_ms (ms) | thd_pct (%) | freq_khz (kHz) | Stop or failure |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 403.7 | 0.1444 | 0.4226 | 0 | 0.5316 | 0.2833 | 91.67 |  |
| tt sample 20001 | 20001 | 406.3 | 0.1878 | 0.4301 | -0.001197 | 0.5504 | 0.3042 | 91.39 |  |
| tt sample 20002 | 20002 | 404.2 | 0.08319 | 0.4252 | -0.006553 | 0.5236 | 0.4058 | 91.43 |  |
| tt sample 20003 | 20003 | 397.4 | 0.1805 | 0.4001 | -0.006154 | 0.5204 | 0.2335 | 91.4 |  |
| tt sample 20004 | 20004 | 404.9 | 0.175 | 0.4152 | -0.003585 | 0.5355 | 0.3112 | 91.47 |  |
| tt sample 20005 | 20005 | 402.9 | 0.105 | 0.3997 | -0.009401 | 0.509 | 0.26 | 91.43 |  |
| tt sample 20006 | 20006 | 407.2 | 0.1484 | 0.3889 | 0 | 0.509 | 0.2575 | 91.55 |  |
| tt sample 20007 | 20007 | 407.9 | 0.1667 | 0.4375 | -0.001149 | 0.5576 | 0.3617 | 91.55 |  |
| tt sample 20008 | 20008 | 408.3 | 0.1275 | 0.4336 | -0.007121 | 0.5429 | 0.2815 | 91.43 |  |
| tt sample 20009 | 20009 | 399 | 0.2164 | 0.4446 | 0 | 0.5758 | 0.249 | 91.46 |  |
| tt sample 20010 | 20010 | 405.6 | 0.1668 | 0.4499 | -0.007664 | 0.5593 | 0.3268 | 91.45 |  |
| tt sample 20011 | 20011 | 397.3 | 0.1045 | 0.4241 | -0.0009809 | 0.5332 | 0.3715 | 91.61 |  |
| tt sample 20012 | 20012 | 404.1 | 0.1508 | 0.4157 | -0.003549 | 0.5359 | 0.3188 | 91.46 |  |
| tt sample 20013 | 20013 | 402.7 | 0.08199 | 0.3826 | 0 | 0.4809 | 0.3175 | 91.46 |  |
| tt sample 20014 | 20014 | 404 | 0.1366 | 0.3883 | -0.001337 | 0.5085 | 0.2333 | 91.46 |  |
| tt sample 20015 | 20015 | 404 | 0.1816 | 0.436 | -0.001143 | 0.5566 | 0.3895 | 91.15 |  |
| tt sample 20016 | 20016 | 401.3 | 0.137 | 0.3707 | -0.0005003 | 0.4908 | 0.2741 | 91.55 |  |
| tt sample 20017 | 20017 | 403.8 | 0.1245 | 0.4054 | -0.00318 | 0.5257 | 0.3481 | 91.42 |  |
| tt sample 20018 | 20018 | 403.3 | 0.1322 | 0.4362 | 0 | 0.5566 | 0.335 | 91.38 |  |
| tt sample 20019 | 20019 | 402.5 | 0.196 | 0.4477 | 0 | 0.5679 | 0.3204 | 91.47 |  |
| tt sample 20020 | 20020 | 405.7 | 0.1491 | 0.448 | -0.003468 | 0.5574 | 0.3772 | 91.35 |  |

## Verdict

20 draws ran, and 0 of the 21 runs gave no figures. signoff read amplitudes from 397.3 to 408.3 mV in 20 draws. Its verdict on the row over these draws:

    row amplitude_mismatch, met on the schematic: 408.348 mV (at least 360, at most 440) at tt sample 20008; 20 values from 397.27 to 408.35
