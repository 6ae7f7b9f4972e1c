# CPU time of the sign-off benches

Made by `make run-table` from the sign-off runs in build/signoff/bianco_sine, build/signoff/core on revision a9eaa18d7ba8 with uncommitted changes in measure/.
Each ngspice run is one thread, so its time from deck to last log line is its CPU time while it has a core to itself. Where signoff and the trim command keep more runs than cores, each run also counts its waiting.

## bianco_sine

| Bench | Runs | CPU minutes |
|---|---|---|
| trim | 24 | 219.5 |
| osc | 16 | 204.8 |
| counter | 3 | 17.9 |
| model | 21 | 14.2 |
| comparator | 3 | 1.9 |
| peak_detector | 13 | 1.3 |
| integrator | 3 | 1.3 |
| transconductor_thd | 3 | 1.1 |
| stability | 3 | 0.6 |
| integrator_offset | 13 | 0.3 |
| transconductor_gm | 3 | 0.1 |
| bias | 3 | 0.1 |
| buffer_thd | 3 | 0.1 |
| gm_offset | 10 | 0.1 |
| buffer_ac | 3 | 0.0 |
| buffer_offset | 10 | 0.0 |
| trim_bank | 3 | 0.0 |
| all | 137 | 463.2 |

## core

| Bench | Runs | CPU minutes |
|---|---|---|
| core_dc | 3 | 0.1 |
| all | 3 | 0.1 |
