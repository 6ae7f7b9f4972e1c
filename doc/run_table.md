# CPU time of the sign-off benches

Made by `make run-table` from the sign-off runs in build/signoff/bianco_sine, build/signoff/core on revision 2b450866d797.
Each ngspice run is one thread, so its time from deck to last log line is its CPU time while it has a core to itself. Where more runs are kept than there are cores, each run also counts its waiting. The model command runs its transistor oscillator beside its own runs, and the trim command runs one at a time.

## bianco_sine

| Bench | Runs | CPU minutes |
|---|---|---|
| osc | 16 | 131.5 |
| trim | 12 | 97.3 |
| counter | 3 | 21.2 |
| peak_to_peak | 3 | 18.2 |
| model | 21 | 15.6 |
| peak_detector | 13 | 5.2 |
| stability | 3 | 3.2 |
| comparator | 3 | 2.2 |
| integrator | 3 | 1.9 |
| transconductor_thd | 3 | 1.3 |
| bias | 3 | 0.5 |
| integrator_offset | 13 | 0.4 |
| transconductor_gm | 3 | 0.1 |
| gm_offset | 10 | 0.1 |
| buffer_thd | 3 | 0.1 |
| buffer_ac | 3 | 0.0 |
| buffer_offset | 10 | 0.0 |
| trim_bank | 3 | 0.0 |
| all | 128 | 298.8 |

## core

| Bench | Runs | CPU minutes |
|---|---|---|
| core_dc | 3 | 0.1 |
| all | 3 | 0.1 |
