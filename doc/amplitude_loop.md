# Amplitude loop

The loop holds the peak-to-peak swing of out at 0.364 vref, which is 2 x 400 mV at vref = 2.20 V. Two followers on out charge hold capacitors, an NMOS follower at the crests (pk) and a PMOS follower at the troughs (pkn). Each has a replica follower at the same current density, the crest replica on vref (rep) and the trough replica on 7/11 vref (repn), so that rep - repn is the intended swing. The integrator turns (pk - pkn) - (rep - repn) into the gm control (ctl). Out's DC level (0.818 vref from R1's Thevenin pair) moves pk and pkn together and cancels, so the offsets of the buffer and of the transconductor move out's DC level but not the amplitude.

## Peak detector

| Part | Value | Note |
|---|---|---|
| Crest follower and replica | NMOS 40u/2u, 8 fingers | replica at 8 times the follower's 25 nA droop current |
| Trough follower and replica | PMOS 40u/2u, 8 fingers, each well on its source | pull-ups of 25 and 200 nA mirrored from ib |
| Hold capacitors | 12.5 pF on pk and on pkn | 20 mV droop a cycle |
| Trough reference | 14/22 of vref, rhigh, 2.3 MOhm | 1 pF on the tap |
| Trough pull-up | about 2 uA from pref while en is high and ready low | lifts pkn above the trough while out charges |
| Fast-attack bleed | three times the droop on pk and pkn, replicas raised alike | while fast is high |

pkn sits about 2 V high, a PMOS threshold above the troughs. A PMOS pair cannot take it under 3.0 V at slow, so the integrator shifts pkn and repn down by a matched pair of NMOS followers (100 nA each) before its second input pair. A follower whose bulk is fixed passes only 1/n of a step at its gate, so the trough followers have their wells on their sources. The trough path (gain one, then the level shift's 0.82) then matches the crest follower (0.83), and a shift of out's DC level moves pk and pkn alike. Fast attack bleeds pk and rep only. The trough follower needs no bleed, because its pull-up already recovers 20 mV a cycle.

The peak_detector bench drives a 400 mV sine at 1.8 V DC. The runs are `signoff sim signoff/bianco_sine.toml peak_detector --corner tt,slow,fast --samples 0` on revision b93af6d, schematic. The loop's amplitude error from the detector is minus half of residual_pp_mv.

| Corner | pk - rep (residual_mv) | pkn - repn (residual_n_mv) | Difference (residual_pp_mv) | Droop of pk | Droop of pkn |
|---|---|---|---|---|---|
| tt | -3.10 mV | 2.91 mV | -6.01 mV | 18.7 mV | 18.8 mV |
| slow | -5.19 mV | 6.88 mV | -12.07 mV | 16.8 mV | 16.9 mV |
| fast | 1.07 mV | -5.77 mV | 6.84 mV | 21.2 mV | 21.2 mV |

## Integrator

The comparison stage holds two PMOS pairs with source degeneration into one NMOS mirror and vg. The crest pair takes pk and rep, and the trough pair takes pkn and repn shifted down by matched NMOS followers, with its drains crossed, so that the current into vg is proportional to (pk - pkn) - (rep - repn). Each pair runs at half the current of the earlier single pair with twice the degeneration, so that together they give the same 75 nS and PI slew for an amplitude error. The current into vg is integrated on 16 pF by a Miller OTA with a series resistor for the zero. Fast attack is a comparator on pk - rep with a built-in offset that switches a fixed current into vg. A clamp feeds current into vg once ctl rises a PMOS threshold above cm2, so that ctl stops just above the gm range and no state winds up behind it. Two more paths draw current out of the zero node, which the OTA passes through the zero resistor alone, so that they move ctl without charging the capacitors: a proportional path on pk - rep and a start boost (see below).

| Parameter | Value at tt | Note |
|---|---|---|
| Tail current of each pair | 6.25 nA | both tails together give the PI slew of 0.8 V/ms into 16 pF |
| Degeneration | 16 MOhm a side, rhigh | about 25% higher at the slow corner |
| Transconductance | 37 nS a pair, 75 nS for an amplitude error | a stray of 0.1 nA at vg moves the amplitude by 1.3 mV |
| Trough level shift | NMOS 40u/2u at 100 nA | pkn_low near 1.2 V, below rep |
| Tail hold | tails held at vdd while the integrator's en is low | 6.25 nA alone took 0.4 ms to charge the degeneration |
| Integrator capacitor | 16 pF, top plates on zero | |
| Zero resistor | 2.04 MOhm, rppd | zero near 4.9 kHz |
| Fast-attack current | 100 nA | 6.25 V/ms, and a 0.2 V step through the zero resistor |
| Fast-attack threshold | pk - rep of n Ut ln 16 | 75, 95 and 124 mV at slow, tt and fast |
| Clamp | ctl at cm2 plus a PMOS threshold | 2.55 to 2.85 V over the corners |
| Proportional path | 50 nA, 8 MOhm a side, into zero | 0.22 V/V on ctl, linear over +-0.47 V of pk - rep |
| Start boost | 130 nA out of zero | 0.27 V on ctl while pk is more than about 0.25 V below rep |
| Start level of zero | 0.8 V (8/22 of vref) while en is low | |

The capacitors' top plates sit on zero, which the OTA drives through the zero resistor. In mismatch runs with the project's gmin, ngspice put about 0.12 nA to ground on each top plate, which on vg had moved the balance of an earlier stage by 38 mV (doc/failures.md).

## Power-down and start-up

While en is low every bias current is off, the buffer included, and out falls to vss through its load. The IP then draws 0.32 uA at tt, 0.18 uA at slow and 0.70 uA at fast from vdd (off_current_ua, osc bench), most of it through the comparison's tails, which are held at vdd while en is low, into the pairs and the mirror. z stays at 0.818 vref through R1, and the vref pin still feeds R1 and the dividers of the integrator: 29.1 uA at tt, 26.1 uA at slow and 33.4 uA at fast, from an operating point of the whole chip with en low (osc bench's deck with en held low, extracted core, revision bf49247). Every logic node sits at a rail (comparator stage, its output inverters, the integrator's preset and fast-attack logic), checked by an operating point of the whole chip with en low at each corner.

The bias block starts every current at en except the transconductor's, which waits for ready. ready comes from 4 MOhm of rhigh charging 8 pF, squared by a long inverter, 21 us after en at tt, 35 us at slow and 11 us at fast (bias bench), which follows rhigh's temperature coefficient. Until then ib_gm flows into a diode like the transconductor's input, so the shared gate lines see no step when it moves over. With gm at zero the step at out decays in the passive network instead of exciting the oscillation. out rises to about 2.3 V while C1's charge leaves through R1, and it is back at its DC level within about 10 us. A step of 1.8 V into the running oscillator gave a first cycle of 790 mV (doc/failures.md).

| Time after en | Event |
|---|---|
| 0 | bias on except ib_gm; the buffer drives out from vss to its DC level; pk held low |
| 11 to 35 us | ready: ib_gm on, the integrator's en released, pk released |
| 20 us after ready | the integrator's preset lets go of ctl and vg |
| 0.10 to 0.58 ms | start-up, every later cycle within 90% of the amplitude (fast to slow) |

The integrator takes ready as its en. The envelope grows at A/(2 C1), 10 mV/us for each uS of excess gm at 400 mV, which is a factor of about 1.28 per cycle and uS at 100 kHz. The detector sees each new peak once a cycle, so the first peak stays within 10% of the settled amplitude only if gm is close to its locked level when the sine reaches 400 mV. The locked level spreads over 0.16 V of ctl across the corners (1.18, 1.11 and 1.01 V at slow, tt and fast), so no fixed preset of gm can do this. The integrator's own level is therefore preset below lock at every corner, and the sine is started by two currents into zero that the OTA passes through the zero resistor alone, so that they move ctl without charging the capacitors.

- While its en is low, zero is held at 0.8 V while the preset holds ctl and vg at 1.21 V, and the comparison's tails are held at vdd.
- After ready, the start boost (130 nA) and the proportional path draw current through the zero resistor, so ctl stays near 1.15 V after the preset lets go. That is above the locked level at tt and fast, where the sine grows at once, and just below it at slow, where the integrator first raises ctl at up to 0.8 V/ms.
- As the sine grows past 150 to 250 mV, the boost fades and the proportional path falls with pk - rep, so ctl returns toward the integrator's level, which lies below lock. The sine then settles toward 400 mV from below while the integrator closes the gap. The boost's replica sits 0.25 V below rep, so that it fades before the growth at fast (about a factor of 2 a cycle) carries the sine past 400 mV.
- pk is pulled to about a PMOS threshold above vss while the integrator's en is low, so that both paths see how small the sine is at the release.

| Corner | startup_overshoot_pct | Start-up | Settling to 5% | Envelope ripple | Amplitude | ctl_v | ctl slope | off_current_ua |
|---|---|---|---|---|---|---|---|---|
| tt | 0% | 0.41 ms | 0.53 ms | 0.13% | 403.6 mV | 1.114 V | 0.00003 V/ms | 0.32 |
| slow | 0% | 0.55 ms | 0.67 ms | 0.35% | 407.2 mV | 1.177 V | 0.00005 V/ms | 0.18 |
| fast | 0% | 0.17 ms | 0.27 ms | 0.019% | 397.2 mV | 1.014 V | 0.000005 V/ms | 0.70 |

These are the osc bench's runs of the clean-clone .ci/run of revision 2b45086 (1.3 ms each, extracted core with schematic blocks). The ten mismatch samples of the same run start with no overshoot either (0 to -0.001%).

The lock case (ctl_start=2.5, en_at=1n) starts with the bias block's ramp already high, so that ready does not preset the integrator again, and with the OTA's first stage held off at its operating point, where en low would hold it. In the same clean-clone run it settles within 5% in 0.84, 0.82 and 0.39 ms at tt, slow and fast, with ctl slopes of 0.00017, 0.00013 and -0.000003 V/ms over its last 20 cycles at 1.3 ms. After fast attack pkn is bled upward like pk, so that the trough detector lets go of the clipping sine's trough (doc/failures.md).

## Balance and fast-attack threshold over the corners

The integrator_offset bench holds vg at 1.2 V and ctl at 1.1 V and ramps the amplitude error through zero, pk above rep as pkn below repn by the same amount, so that pk - rep reads the amplitude error. It reads that error where no current flows into vg, leakage at 125 C included, and the pk - rep at which fast rises. The runs are `signoff sim signoff/bianco_sine.toml integrator_offset --corner tt,slow,fast --samples 10` on revision 9fc7214 (schematic). The sigmas come from ten seeds at each corner, which CI draws at tt only.

| Corner | Balance | Balance mean and sigma over the seeds | Fast-attack threshold | Threshold sigma | Least margin over the seeds |
|---|---|---|---|---|---|
| tt | 0.48 mV | 1.61 mV, 1.45 mV | 94.9 mV | 2.0 mV | 88.7 mV |
| slow | 0.27 mV | 2.15 mV, 1.96 mV | 75.4 mV | 2.0 mV | 68.3 mV |
| fast | 1.59 mV | 2.22 mV, 1.26 mV | 124.2 mV | 2.0 mV | 117.7 mV |

With pk stepped alone, as the bench did before, the balance reads twice the amplitude error (0.78 mV at tt, and a mean of 2.87 mV with a sigma of 2.70 mV over the seeds), because the trough pair then takes no part.

## Out's DC level at the detector

The peak_to_peak bench is the osc bench at code 22 with a DC source between out and the peak detector's input, in a copy of the top cell that is otherwise the same. It runs 0, -20 and +20 mV one after the other, each to 1.0 ms, and prints the amplitude's largest change against 0 mV (amplitude_shift_mv). Row peak_to_peak_regulation holds it within 2 mV at tt. CI runs it at tt only, and the slow and fast figures below were run once outside CI.

| Corner | Amplitude at 0 mV | At -20 mV | At +20 mV | Largest change | ctl slope at 0 mV |
|---|---|---|---|---|---|
| tt | 404.46 mV | 404.39 mV | 404.52 mV | -0.067 mV | -0.000011 V/ms |
| slow | 410.33 mV | 409.85 mV | 410.13 mV | -0.485 mV | -0.000126 V/ms |
| fast | 397.20 mV | 397.58 mV | 397.19 mV | 0.378 mV | 0.000021 V/ms |
| tt, revision 2b45086 | 402.48 mV | 402.22 mV | not printed | 0.279 mV | 0.00016 V/ms |

The runs are `signoff sim signoff/bianco_sine.toml peak_to_peak --corner tt --samples 0`, and the same with `--corner slow` and `--corner fast`, on revision b93af6d (extracted core, schematic blocks), 1.4 ms each, before the power-down start and the 16 pF integrator. The last line is the row's run in the clean-clone .ci/run of revision 2b45086, 1.0 ms each, which prints the amplitudes of the 0 and -20 mV runs and the largest change (0.279 mV). At tt on b93af6d a shift of out's DC level reaches the amplitude by 0.3%, against 15% before the trough followers' wells went to their sources and 100% with the positive peak alone (doc/failures.md). At 1.4 ms the amplitude at tt is still 0.5 mV above its value at 1.6 ms, the same in all three runs.

## Offset terms under mismatch

Each term is measured on its own block bench under the ten fixed mismatch seeds that signoff draws at tt. The runs are `signoff sim signoff/bianco_sine.toml buffer_offset gm_offset peak_detector integrator_offset --corner tt --samples 10` on revision 3d7b903 (integrator_offset on 9fc7214, peak_detector on b93af6d), schematic view with the kit's transistors. Each figure is taken into the amplitude as the loop sees it.

| Term | Bench and figure | Mean | Sigma | Into the amplitude, mean and sigma | 3 sigma budget | Row |
|---|---|---|---|---|---|---|
| Buffer input offset (out - z) | buffer_offset.buffer_offset_mv | 5.1 mV | 5.5 mV | cancels, below 0.02 mV | 8 mV | buffer_offset_mismatch, missed, bounds out's DC level |
| Transconductor output offset current times R1 | gm_offset.gm_offset_mv | 1.1 mV | 9.0 mV | cancels, below 0.03 mV | 10 mV | gm_offset_mismatch, missed, bounds out's DC level |
| Crest follower against replica (pk - rep on a 400 mV sine) | peak_detector.residual_mv | -3.28 mV | 0.52 mV | in the detector's term | 6 mV | peak_residual_mismatch, met (-4.83 mV) |
| Trough follower against replica (pkn - repn) | peak_detector.residual_n_mv | 2.65 mV | 1.04 mV | in the detector's term | | |
| Detector (pk - rep) - (pkn - repn) | peak_detector.residual_pp_mv | -5.93 mV | 1.20 mV | 2.97 mV, 0.60 mV | | |
| Integrator's comparison (amplitude error at zero current into vg) | integrator_offset.integrator_offset_mv | 1.61 mV | 1.45 mV | 1.61 mV, 1.45 mV | 6 mV | integrator_offset_mismatch, met (5.97 mV) |
| Root-sum-square of the random terms | | | | 1.57 mV sigma, 4.7 mV at 3 sigma | 15 mV | |

Before, with the positive peak alone, the same seeds gave a root-sum-square of 10.4 mV at one sigma (31 mV at 3 sigma), 98% of it from the two terms that move out's DC level.

The buffer's input offset and the transconductor's output offset current move out's DC level by 5.5 and 9.0 mV at one sigma, as before. They now reach the amplitude only through a mismatch of the crest and trough paths' gains, which the peak_to_peak bench measures as 0.3% of a DC shift at tt, so rows buffer_offset_mismatch and gm_offset_mismatch still bound out's DC level and no longer the amplitude. The detector's own term is minus half the difference of its two residuals, and its mean of -5.9 mV raises the amplitude by 3.0 mV at every seed.

## Lock

The osc bench prints the gm control's mean level (ctl_v) and its slope (ctl_slope_v_per_ms) over the last 20 cycles. The slope is a least-squares line through the cycle means, so the ripple at f0 does not tilt it. A slope of 0.01 V/ms is what the integrator makes of about 2 mV of amplitude error, and rows lock_control_level and lock_control_slope hold a locked loop inside 0.5 to 2.5 V and within 0.01 V/ms. The osc bench runs 1.3 ms, which leaves at least 0.6 ms after the settling of the start-up table above and 0.46 ms after the slowest lock case.

## Mismatch

The osc bench's ten fixed-seed samples at tt in the clean-clone .ci/run of revision 2b45086 (extracted core, 1.3 ms each):

| Sample | Amplitude | DC level of out | ctl_v | ctl slope | Overshoot |
|---|---|---|---|---|---|
| 1 | 401.0 mV | 1.8006 V | 1.131 V | 0.00006 V/ms | 0% |
| 2 | 401.0 mV | 1.8160 V | 1.147 V | 0.00007 V/ms | 0% |
| 3 | 406.8 mV | 1.8017 V | 1.094 V | 0.000006 V/ms | 0% |
| 4 | 399.2 mV | 1.7997 V | 1.120 V | 0.00002 V/ms | 0% |
| 5 | 403.5 mV | 1.7921 V | 1.105 V | 0.00004 V/ms | 0% |
| 6 | 401.4 mV | 1.7733 V | 1.121 V | 0.00008 V/ms | 0% |
| 7 | 405.2 mV | 1.8055 V | 1.120 V | 0.00004 V/ms | 0% |
| 8 | 405.1 mV | 1.8000 V | 1.124 V | 0.000005 V/ms | 0% |
| 9 | 401.4 mV | 1.8145 V | 1.123 V | 0.00003 V/ms | 0% |
| 10 | 406.7 mV | 1.8000 V | 1.081 V | 0.000004 V/ms | 0% |

The amplitude spreads over 399.2 to 406.8 mV while out's DC level spreads over 1.773 to 1.816 V. With the positive peak alone the same seeds had given 389.9 to 421.7 mV (.ci/run of a9eaa18), the DC spread passing into the amplitude.

## Open items

- buffer_offset_mismatch and gm_offset_mismatch stay missed. They now bound out's DC level (rows out_dc_level and out_dc_level_mismatch hold it within 100 mV), not the amplitude, and meeting them needs the core's buffer and transconductor redrawn.
- integrator_offset_mismatch is met at tt with 5.97 mV of its 6 mV. The mirror XMgm_load and XMgm_out is the likely largest term (2% of 6.25 nA over 75 nS is 1.7 mV), and it was not traced.
- The comparison's tails are held at vdd while en is low, so the off current is 0.2 to 0.7 uA rather than the few nA that the power-down start alone drew.
- The peak_to_peak row runs at tt only in CI. Slow and fast were run on revision b93af6d, before the power-down start.
