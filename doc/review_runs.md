# Review runs

This file is written by `make review-runs` (measure/review.py). Each run is a schematic simulation outside CI, at the corner named, with the kit's models; a failed run is kept here with its error.

| Finding | Run | Corner | Result |
|---|---|---|---|
| R1 | peak detector residual, 400 mV sine, -40/27/125 C (benches/blocks/peak_detector.sp) | tt | residual_m40_mv = -5.528, residual_27_mv = -3.255, residual_125_mv = 1.177, droop_mv = 18.71 |
| R2 | buffer DC transfer over +-0.6 V with the real load (benches/blocks/buffer_dc.sp) | slow | dev_mv = 3.512, gain = 0.9993 |
| R5 | transconductor current THD at 179 mV (benches/blocks/transconductor_thd.sp) | tt | thd_low_pct = 0.7081, thd_nom_pct = 0.2184, thd_high_pct = 0.2081 |
| R5 | transconductor current THD at 179 mV (benches/blocks/transconductor_thd.sp) | slow | thd_low_pct = 0.9575, thd_nom_pct = 0.2211, thd_high_pct = 0.1309 |
| R5 | transconductor current THD at 179 mV (benches/blocks/transconductor_thd.sp) | fast | thd_low_pct = 0.6587, thd_nom_pct = 0.3667, thd_high_pct = 0.3592 |
| R4 | whole chip, vref arriving 100 us after en (late_vref) | tt | amplitude_mv = 405.4, envelope_ripple_pct = 0.004764, startup_ms = 0.1015, settling_ms = 0.7756 |
| C2 | whole chip, lock from the highest gm (ctl at 2.5 V) (highest_gm) | tt | amplitude_mv = 1244, envelope_ripple_pct = 0.5229, startup_ms = 0.01781, settling_ms = 0.01781 |
| C2 | whole chip, lock from the highest gm (ctl at 2.5 V) (highest_gm) | slow | amplitude_mv = 1080, envelope_ripple_pct = 0.0008947, startup_ms = 0.02134, settling_ms = 0.02134 |
| C2 | whole chip, lock from the highest gm (ctl at 2.5 V) (highest_gm) | fast | failed: build/review/C2_highest_gm_fast/run.sp at fast: failed; see build/review/C2_highest_gm_fast/run.log |
