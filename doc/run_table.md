# CPU time of the sign-off benches

Made by `make run-table` from the sign-off runs in build/signoff/bianco_sine, build/signoff/core of .ci/run on a clean clone of 2b1a52b70aed.
Each ngspice run is one thread, so its time from deck to last log line is its CPU time. In this run signoff and the trim command together kept up to 17 runs on the 8 cores, so each figure holds the waiting too and overstates the CPU time by up to about 2 times. The whole run took 2770 s.

## bianco_sine

| Bench | Runs | CPU minutes |
|---|---|---|
| trim | 23 | 247.2 |
| osc | 16 | 224.1 |
| comparator | 3 | 1.9 |
| peak_detector | 13 | 1.4 |
| integrator | 3 | 1.3 |
| transconductor_thd | 3 | 1.1 |
| stability | 3 | 0.6 |
| integrator_offset | 13 | 0.3 |
| transconductor_gm | 3 | 0.1 |
| bias | 3 | 0.1 |
| buffer_thd | 3 | 0.1 |
| buffer_ac | 3 | 0.0 |
| gm_offset | 10 | 0.0 |
| buffer_offset | 10 | 0.0 |
| trim_bank | 3 | 0.0 |
| all | 112 | 478.1 |

## core

| Bench | Runs | CPU minutes |
|---|---|---|
| core_dc | 3 | 0.1 |
| all | 3 | 0.1 |
