# Mismatch robustness

The osc bench is run at tt (3.3 V, 27 C) under mismatch draws that CI does not make. CI's amplitude_mismatch row runs the first ten draws of the default seed. This record runs 20 draws of seed 2, with `signoff sim signoff/bianco_sine.toml osc --corner tt --samples 20 --seed 2`, on the schematic view. The nominal run without mismatch comes first for reference.

This record is written by `make robustness` (measure/robustness.py). It ran on revision df19df6c827f, started 2026-12-25 17:35 UTC, and took 80 minutes with two runs at a time. signoff sim exited with 1.

## Runs

Figures are taken by measure/osc.py from each run's waveform. The amplitude row of the specification holds each draw to 360 to 440 mV.

| Run | Seed | amplitude_mv (mV) | envelope_ripple_pct (%) | startup_ms (ms) | settling_ms (ms) | thd_pct (%) | freq_khz (kHz) | Stop or failure |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 404.1 | 0.03865 | 0.4996 | 0.7068 | 0.3457 | 91.72 |  |
| tt sample 20001 | 20001 | 386.8 | 0.02303 | 0.3754 | 0.6709 | 0.3406 | 91.42 |  |
| tt sample 20002 | 20002 | 429.9 | 0.02981 | 0.2812 | 0.6102 | 0.3352 | 91.35 |  |
| tt sample 20003 | 20003 | 391.8 | 0.02829 | 0.448 | 0.6664 | 0.3795 | 91.63 |  |
| tt sample 20004 | 20004 | 370.2 | 0.02243 | 0.4717 | 0.7013 | 0.4831 | 91.49 |  |
| tt sample 20005 | 20005 |  |  |  |  |  |  | timestep too small at 0.3152 ms, trouble with node vref |
| tt sample 20006 | 20006 | 399.3 | 0.03397 | 0.3822 | 0.6663 | 0.3618 | 91.57 |  |
| tt sample 20007 | 20007 | 419.8 | 0.0323 | 0.3462 | 0.6521 | 0.3193 | 91.62 |  |
| tt sample 20008 | 20008 | 396.7 | 0.02897 | 0.3647 | 0.6382 | 0.3994 | 91.45 |  |
| tt sample 20009 | 20009 | 395.8 | 0.03284 | 0.3996 | 0.6843 | 0.327 | 91.39 |  |
| tt sample 20010 | 20010 | 412.8 | 0.02771 | 0.4104 | 0.6398 | 0.3155 | 91.62 |  |
| tt sample 20011 | 20011 | 434.5 | 0.02438 | 0.2274 | 0.6114 | 0.338 | 91.37 |  |
| tt sample 20012 | 20012 | 403.4 | 0.0268 | 0.4546 | 0.6624 | 0.3482 | 91.5 |  |
| tt sample 20013 | 20013 | 414.3 | 0.03263 | 0.3456 | 0.6413 | 0.3016 | 91.41 |  |
| tt sample 20014 | 20014 | 393.1 | 0.02962 | 0.4514 | 0.6809 | 0.3735 | 91.55 |  |
| tt sample 20015 | 20015 | 411.9 | 0.05386 | 0.3145 | 0.6764 | 0.3478 | 91.4 |  |
| tt sample 20016 | 20016 | 412.2 | 0.02739 | 0.3707 | 0.6549 | 0.3395 | 91.54 |  |
| tt sample 20017 | 20017 | 409.1 | 0.039 | 0.4765 | 0.6843 | 0.3844 | 91.46 |  |
| tt sample 20018 | 20018 | 431.6 | 0.02905 | 0.3473 | 0.6544 | 0.3303 | 91.31 |  |
| tt sample 20019 | 20019 | 382.6 | 0.02263 | 0.4805 | 0.7096 | 0.3678 | 91.67 |  |
| tt sample 20020 | 20020 | 418.5 | 0.03068 | 0.4566 | 0.6426 | 0.3593 | 91.47 |  |

## Verdict

20 draws ran, and 1 of the 21 runs gave no figures. signoff read no amplitude. Its verdict on the row over these draws:

    row amplitude_mismatch, not measured: 1 of 20 runs gave no value: at tt sample 20005, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.000315213, timestep = 5e-20: trouble with node "vref", run simulation(s) aborted and 1 more; see build/robustness/spec/osc/tt_sample_20005/run.log
