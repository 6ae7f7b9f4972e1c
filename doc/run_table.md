# CPU time of the sign-off benches

Made by `make run-table` from the sign-off runs in build/signoff/bianco_sine, build/signoff/core on revision d18b0f9f3c34.
Each ngspice run is one thread, so its time from deck to last log line is its CPU time while it has a core to itself. Where more runs are kept than there are cores, each run also counts its waiting. A sign-off run is one corner or sample of a bench, and a command bench makes its ngspice runs one after the other inside it, so its longest sign-off run is the time that the bench's time-out bounds.

## bianco_sine

| Bench | Runs | CPU minutes | Longest sign-off run, minutes | Time-out, minutes |
|---|---|---|---|---|
| osc | 16 | 147.1 | 11.9 | 30 |
| trim | 9 | 79.8 | 27.6 | 60 |
| counter | 3 | 35.3 | 12.6 | 30 |
| peak_to_peak | 3 | 22.9 | 22.9 | 60 |
| model | 21 | 21.2 | 8.3 | 30 |
| peak_detector | 13 | 14.3 | 1.2 | 10 |
| stability | 3 | 8.2 | 2.7 | 10 |
| integrator | 3 | 6.6 | 2.5 | 10 |
| comparator | 3 | 6.5 | 2.2 | 15 |
| transconductor_thd | 3 | 3.3 | 1.1 | 10 |
| bias | 3 | 1.5 | 0.6 | 5 |
| integrator_offset | 13 | 1.0 | 0.1 | 5 |
| transconductor_gm | 3 | 0.3 | 0.1 | 5 |
| buffer_thd | 3 | 0.2 | 0.1 | 5 |
| gm_offset | 10 | 0.2 | 0.0 | 5 |
| buffer_ac | 3 | 0.1 | 0.0 | 5 |
| buffer_offset | 10 | 0.1 | 0.0 | 5 |
| trim_bank | 3 | 0.0 | 0.0 | 5 |
| all | 125 | 348.6 | | |

## core

| Bench | Runs | CPU minutes | Longest sign-off run, minutes | Time-out, minutes |
|---|---|---|---|---|
| core_dc | 3 | 0.2 | 0.1 | 30 |
| all | 3 | 0.2 | | |
