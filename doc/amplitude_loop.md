# Amplitude loop

The loop holds the positive peak of out at vref. A source follower on out charges the hold capacitor (pk), a replica follower on vref at eight times the follower's sink current gives rep, and the integrator turns pk - rep into the gm control (ctl). The amplitude is the peak minus out's DC level, so every mV of DC error at out is a mV of amplitude.

## Integrator

The comparison stage is a PMOS pair with source degeneration and a mirror load, whose output current is integrated on 64 pF by a Miller OTA with a series resistor for the zero. Fast attack is a comparator with a built-in offset that switches a fixed current into the OTA's virtual ground (vg). A clamp feeds current into vg once ctl rises a PMOS threshold above cm1 (2.1 V), so that the integrator itself stops ctl just above the gm range and no state winds up behind it.

| Parameter | Value at tt | Note |
|---|---|---|
| Comparison tail current | 12.5 nA | PI slew 0.2 V/ms into 64 pF |
| Degeneration | 8 MOhm a side, rhigh | about 25% higher at the slow corner |
| Transconductance | 75 nS | a stray of 0.1 nA at vg moves the balance by 1.3 mV |
| Integrator capacitor | 64 pF, top plates on zero | |
| Zero resistor | 2.04 MOhm, rppd | zero near 1.2 kHz |
| Fast-attack current | 100 nA | 1.56 V/ms |
| Fast-attack threshold | pk - rep of n Ut ln 16 | 75, 95 and 124 mV at slow, tt and fast |
| Clamp | ctl at cm1 plus a PMOS threshold | 2.55 to 2.85 V over the corners |

The capacitors' top plates sit on zero, which the OTA drives through the zero resistor. In mismatch runs with the project's gmin, ngspice put about 0.12 nA to ground on each top plate, on the OTA's input gate and on an off PMOS at vg, which moved the balance of the earlier 1.6 nA stage by 38 mV (doc/failures.md). On zero that current only shifts ctl by a few mV.

## Offset terms under mismatch

Each term is measured on its own block bench under the ten fixed mismatch seeds that signoff draws at tt. The runs are `signoff sim signoff/bianco_sine.toml buffer_offset gm_offset peak_detector integrator_offset --corner tt --samples 10` on revision c3cc71774e3e, schematic view with the kit's transistors. A term that moves out's DC level moves the amplitude by the same amount with the opposite sign, because the loop holds the peak.

| Term | Bench and figure | Mean | Sigma | 3 sigma budget | Row |
|---|---|---|---|---|---|
| Buffer input offset (out - z) | buffer_offset.buffer_offset_mv | 5.1 mV | 5.5 mV | 8 mV | buffer_offset_mismatch, missed |
| Transconductor output offset current times R1 | gm_offset.gm_offset_mv | 1.6 mV | 8.8 mV | 10 mV | gm_offset_mismatch, missed |
| Follower against replica (pk - rep on a 400 mV sine) | peak_detector.residual_mv | -3.3 mV | 0.7 mV | 6 mV | peak_residual_mismatch, met |
| Integrator's comparison (pk - rep at zero current into vg) | integrator_offset.integrator_offset_mv | 0.5 mV | 1.1 mV | 6 mV | integrator_offset_mismatch, met |
| Root-sum-square of the random terms | | | 10.4 mV | 15 mV | |

The fast-attack threshold on the same bench is 93.7 mV with a sigma of 3.4 mV (89 to 99 mV), 88 mV or more above the balance in every sample. The balance's sigma is 1.1 mV, so the threshold sits more than 80 sigma away.

The random spread is 31 mV at 3 sigma against 15 mV in the amplitude budget, and the two terms that move out's DC level make 98% of its variance. The loop still regulates the positive peak alone, so these terms pass into the amplitude. Regulating peak to peak, with a negative-peak follower, its own replica and a second input pair in the comparison, would cancel them and halve the detector's own terms. It is not built.

## Balance and fast-attack threshold over the corners

The integrator_offset bench holds vg at 1.2 V and ctl at 1.1 V, ramps pk through rep, and reads the current into vg, leakage at 125 C included. The runs are `signoff sim signoff/bianco_sine.toml integrator_offset --corner tt,slow,fast --samples 0` on the same revision.

| Corner | Balance (pk - rep) | Fast-attack threshold | Margin |
|---|---|---|---|
| tt | 0.69 mV | 94.8 mV | 94.1 mV |
| slow | 0.37 mV | 75.5 mV | 75.1 mV |
| fast | 1.40 mV | 124.2 mV | 122.8 mV |

## Lock

The osc bench prints the gm control's mean level (ctl_v) and its slope (ctl_slope_v_per_ms) over the last 20 cycles. The slope is a least-squares line through the cycle means, so the ripple at f0 does not tilt it. A slope of 0.01 V/ms is what the integrator makes of about 8 mV of error, and rows lock_control_level and lock_control_slope hold a locked loop inside 0.5 to 2.5 V and within 0.01 V/ms.
