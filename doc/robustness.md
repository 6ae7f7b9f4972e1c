# Mismatch robustness

The osc bench is run at tt (3.3 V, 27 C) under mismatch draws that CI does not make. CI's amplitude_mismatch row runs the first ten draws of the default seed. This record runs 20 draws of seed 2, with `signoff sim signoff/bianco_sine.toml osc --corner tt --samples 20 --seed 2`, with the core from its extracted layout and every other block from its schematic. The nominal run without mismatch comes first for reference.

This record is written by `make robustness` (measure/robustness.py). It ran on revision d638ff89488f, started 2026-12-26 11:57 UTC, and took 72 minutes with 3 runs at a time. signoff sim exited with 0.

## Runs

Figures are taken by measure/osc.py from each run's waveform. The amplitude row of the specification holds each draw to 360 to 440 mV.

| Run | Seed | amplitude_mv (mV) | envelope_ripple_pct (%) | startup_ms (ms) | startup_overshoot_pct (%) | settling_ms (ms) | thd_pct (%) | freq_khz (kHz) | Stop or failure |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 403.6 | 0.1348 | 0.4116 | 0 | 0.5315 | 0.3166 | 91.7 |  |
| tt sample 20001 | 20001 | 399.4 | 0.0853 | 0.3765 | 0 | 0.4858 | 0.3293 | 91.46 |  |
| tt sample 20002 | 20002 | 402.2 | 0.1335 | 0.4313 | 0 | 0.5407 | 0.2943 | 91.38 |  |
| tt sample 20003 | 20003 | 401.3 | 0.2854 | 0.4876 | 0 | 0.6188 | 0.3051 | 91.44 |  |
| tt sample 20004 | 20004 | 408 | 0.05917 | 0.4041 | 0 | 0.5026 | 0.4133 | 91.36 |  |
| tt sample 20005 | 20005 | 404.7 | 0.08405 | 0.3878 | 0 | 0.4971 | 0.3039 | 91.45 |  |
| tt sample 20006 | 20006 | 400.4 | 0.05382 | 0.3829 | 0 | 0.4812 | 0.3848 | 91.57 |  |
| tt sample 20007 | 20007 | 398.4 | 0.1396 | 0.4212 | 0 | 0.5411 | 0.2752 | 91.72 |  |
| tt sample 20008 | 20008 | 393.9 | 0.1863 | 0.4429 | 0 | 0.5631 | 0.2707 | 91.45 |  |
| tt sample 20009 | 20009 | 402 | 0.1917 | 0.4468 | 0 | 0.5669 | 0.3252 | 91.56 |  |
| tt sample 20010 | 20010 | 405.5 | 0.08023 | 0.413 | 0 | 0.5112 | 0.3571 | 91.62 |  |
| tt sample 20011 | 20011 | 404.4 | 0.1771 | 0.4483 | 0 | 0.5687 | 0.3932 | 91.34 |  |
| tt sample 20012 | 20012 | 406.8 | 0.06478 | 0.4033 | 0 | 0.5016 | 0.4353 | 91.55 |  |
| tt sample 20013 | 20013 | 406.8 | 0.09075 | 0.3609 | 0 | 0.4812 | 0.3547 | 91.43 |  |
| tt sample 20014 | 20014 | 405 | 0.1661 | 0.4435 | 0 | 0.5638 | 0.3182 | 91.36 |  |
| tt sample 20015 | 20015 | 403.7 | 0.3603 | 0.4968 | 0 | 0.6391 | 0.3455 | 91.31 |  |
| tt sample 20016 | 20016 | 400.7 | 0.2393 | 0.4681 | 0 | 0.5991 | 0.2991 | 91.55 |  |
| tt sample 20017 | 20017 | 409.3 | 0.09049 | 0.4015 | 0 | 0.5109 | 0.3425 | 91.3 |  |
| tt sample 20018 | 20018 | 400.2 | 0.1428 | 0.4372 | 0 | 0.5466 | 0.3738 | 91.39 |  |
| tt sample 20019 | 20019 | 407.6 | 0.04799 | 0.3711 | 0 | 0.4692 | 0.356 | 91.66 |  |
| tt sample 20020 | 20020 | 404.1 | 0.1945 | 0.4451 | 0 | 0.5655 | 0.3378 | 91.31 |  |

## Verdict

20 draws ran, and 0 of the 21 runs gave no figures. signoff read amplitudes from 393.9 to 409.3 mV in 20 draws. Its verdict on the row over these draws:

    row amplitude_mismatch, met on the schematic: 409.321 mV (at least 360, at most 440) at tt sample 20017; 20 values from 393.9 to 409.32
