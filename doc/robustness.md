# Mismatch robustness

The osc bench is run at tt (3.3 V, 27 C) under mismatch draws that CI does not make. CI's amplitude_mismatch row runs the first ten draws of the default seed. This record runs 10 draws of seed 2, with `signoff sim signoff/bianco_sine.toml osc --corner tt --samples 10 --seed 2`, with the core from its extracted layout and every other block from its schematic. The nominal run without mismatch comes first for reference.

This record is written by `make robustness` (measure/robustness.py). It ran on revision 101727389dd0, started 2026-12-26 04:37 UTC, and took 58 minutes with four runs at a time, beside other runs on the same machine. signoff sim exited with 0.

Only 10 of the 20 planned draws were run, because of the time available. Run `make robustness` for all 20.

## Runs

Figures are taken by measure/osc.py from each run's waveform. The amplitude row of the specification holds each draw to 360 to 440 mV.

| Run | Seed | amplitude_mv (mV) | envelope_ripple_pct (%) | startup_ms (ms) | settling_ms (ms) | thd_pct (%) | freq_khz (kHz) | Stop or failure |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 403.6 | 0.1298 | 0.4116 | 0.5315 | 0.3141 | 91.7 |  |
| tt sample 20001 | 20001 | 408 | 0.2406 | 0.4596 | 0.5908 | 0.3638 | 91.44 |  |
| tt sample 20002 | 20002 | 400.8 | 0.3121 | 0.4857 | 0.6277 | 0.2485 | 91.5 |  |
| tt sample 20003 | 20003 | 401.9 | 0.2155 | 0.4665 | 0.5865 | 0.3128 | 91.6 |  |
| tt sample 20004 | 20004 | 409.4 | 0.2061 | 0.4307 | 0.562 | 0.3091 | 91.4 |  |
| tt sample 20005 | 20005 | 400.6 | 0.2372 | 0.4412 | 0.5723 | 0.2772 | 91.56 |  |
| tt sample 20006 | 20006 | 399.1 | 0.2604 | 0.4809 | 0.6119 | 0.44 | 91.52 |  |
| tt sample 20007 | 20007 | 401.2 | 0.03541 | 0.3491 | 0.4473 | 0.3788 | 91.6 |  |
| tt sample 20008 | 20008 | 403.3 | 0.1539 | 0.4138 | 0.5341 | 0.3572 | 91.41 |  |
| tt sample 20009 | 20009 | 406 | 0.2006 | 0.3994 | 0.5307 | 0.2894 | 91.37 |  |
| tt sample 20010 | 20010 | 407.7 | 0.2086 | 0.4226 | 0.5537 | 0.289 | 91.48 |  |

## Verdict

10 draws ran, and 0 of the 11 runs gave no figures. signoff read amplitudes from 399.1 to 409.4 mV in 10 draws. Its verdict on the row over these draws:

    row amplitude_mismatch, met on the schematic: 409.372 mV (at least 360, at most 440) at tt sample 20004; 10 values from 399.13 to 409.37
