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

While en is low every bias current is off, the buffer included, and out falls to vss through its load. The IP then draws only leakage from vdd: 3.4 nA at tt, 3.6 nA at slow and 49 nA at fast (off_current_ua, osc bench). z stays at 0.818 vref through R1, and the vref pin still feeds R1 and the dividers of the integrator, about 25 to 28 uA. Every logic node sits at a rail (comparator stage, its output inverters, the integrator's preset and fast-attack logic), checked by an operating point of the whole chip with en low at each corner.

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

| Corner | startup_overshoot_pct | Start-up | Settling to 5% | Envelope ripple | Amplitude | ctl_v | ctl slope | Locked by | off_current_ua |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0% | 0.455 ms | 0.586 ms | 0.031% | 403.2 mV | 1.114 V | 0.00001 V/ms | 1.02 ms | 0.0034 |
| slow | 0% | 0.576 ms | 0.706 ms | 0.069% | 406.2 mV | 1.177 V | 0.00001 V/ms | 1.18 ms | 0.0036 |
| fast | 1.19% | 0.103 ms | 0.195 ms | 0.011% | 397.9 mV | 1.014 V | 0.00006 V/ms | 0.59 ms | 0.049 |

The runs are `signoff sim signoff/bianco_sine.toml osc --corner tt,slow,fast --samples 0 -j 3 --at code=22 --at ctl_start=0 --at en_at=10u --at tstop=1.6m` on revision c6e8740, extracted core with schematic blocks. Locked by is the end of the first window of 20 cycles after which every window has an envelope ripple under 1% and a ctl slope within 0.01 V/ms, so the osc bench's 1.6 ms leaves at least 0.4 ms of margin at every corner. At fast the sine passes 93, 205, 346 and 403 mV in successive cycles, falls back to 322 mV and settles from below. On revision 863d61f, whose delay was 24 us at every corner, the same bench stopped at slow at 1.054 ms with "timestep too small" at the comparator's node xdut.xcmp.mirror, one of the comparator stops of doc/failures.md.

The lock case (ctl_start=2.5, en_at=1n, 2.2 ms) starts with the bias block's ramp already high, so that ready does not preset the integrator again, and with the OTA's first stage held off at its operating point, where en low would hold it. It settles within 5% in 0.414, 0.519 and 0.439 ms at tt, slow and fast, with ctl slopes under 0.00001 V/ms at the end (`signoff sim signoff/bianco_sine.toml osc --corner tt,slow,fast --samples 0 --at ctl_start=2.5 --at en_at=1n --at tstop=2.2m` on revision c6e8740). At slow fast attack cuts gm so far that the clipping sine dies out near 0.3 ms and grows again from below.

## Balance and fast-attack threshold over the corners

The integrator_offset bench holds vg at 1.2 V and ctl at 1.1 V and ramps the amplitude error through zero, pk above rep as pkn below repn by the same amount, so that pk - rep reads the amplitude error. It reads that error where no current flows into vg, leakage at 125 C included, and the pk - rep at which fast rises. The runs are `signoff sim signoff/bianco_sine.toml integrator_offset --corner tt,slow,fast --samples 10` on revision 9fc7214 (schematic). The sigmas come from ten seeds at each corner, which CI draws at tt only.

| Corner | Balance | Balance mean and sigma over the seeds | Fast-attack threshold | Threshold sigma | Least margin over the seeds |
|---|---|---|---|---|---|
| tt | 0.48 mV | 1.61 mV, 1.45 mV | 94.9 mV | 2.0 mV | 88.7 mV |
| slow | 0.27 mV | 2.15 mV, 1.96 mV | 75.4 mV | 2.0 mV | 68.3 mV |
| fast | 1.59 mV | 2.22 mV, 1.26 mV | 124.2 mV | 2.0 mV | 117.7 mV |

With pk stepped alone, as the bench did before, the balance reads twice the amplitude error (0.78 mV at tt, and a mean of 2.87 mV with a sigma of 2.70 mV over the seeds), because the trough pair then takes no part.

## Out's DC level at the detector

The peak_to_peak bench is the osc bench at code 22 with a DC source between out and the peak detector's input, in a copy of the top cell that is otherwise the same. It runs 0, -20 and +20 mV one after the other, each to 1.4 ms, and prints the amplitude's largest change against 0 mV (amplitude_shift_mv). Row peak_to_peak_regulation holds it within 2 mV at tt. CI runs it at tt only, and the slow and fast figures below were run once outside CI.

| Corner | Amplitude at 0 mV | At -20 mV | At +20 mV | Largest change | ctl slope at 0 mV |
|---|---|---|---|---|---|
| tt | 404.46 mV | 404.39 mV | 404.52 mV | -0.067 mV | -0.000011 V/ms |
| slow | 410.33 mV | 409.85 mV | 410.13 mV | -0.485 mV | -0.000126 V/ms |
| fast | 397.20 mV | 397.58 mV | 397.19 mV | 0.378 mV | 0.000021 V/ms |

The runs are `signoff sim signoff/bianco_sine.toml peak_to_peak --corner tt --samples 0`, and the same with `--corner slow` and `--corner fast`, on revision b93af6d (extracted core, schematic blocks). At tt a shift of out's DC level reaches the amplitude by 0.3%, against 15% before the trough followers' wells went to their sources and 100% with the positive peak alone (doc/failures.md). At 1.4 ms the amplitude at tt is still 0.5 mV above its value at 1.6 ms, the same in all three runs.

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

The osc bench prints the gm control's mean level (ctl_v) and its slope (ctl_slope_v_per_ms) over the last 20 cycles. The slope is a least-squares line through the cycle means, so the ripple at f0 does not tilt it. A slope of 0.01 V/ms is what the integrator makes of about 8 mV of error, and rows lock_control_level and lock_control_slope hold a locked loop inside 0.5 to 2.5 V and within 0.01 V/ms.

| Run | Corner | Amplitude | Envelope ripple | Settling to 5% | ctl_v | ctl slope |
|---|---|---|---|---|---|---|
| osc, 69038d6 | tt | 405.1 mV | 0.003% | 0.97 ms | 1.117 V | 0.000002 V/ms |
| osc, 69038d6 | slow | stopped at 2.366 ms, timestep too small (node t0) | | | | |
| osc, c3cc71774e3e | slow | 408.9 mV | 0.064% | 1.36 ms | 1.179 V | -0.000008 V/ms |
| osc, 69038d6 | fast | 399.1 mV | 0.004% | 0.62 ms | 1.017 V | 0.000011 V/ms |
| osc lock case, 69038d6 | slow | 414.8 mV | 1.24% | 1.67 ms | 1.179 V | -0.00031 V/ms |
| osc lock case, 69038d6 | fast | 399.1 mV | 0.007% | 1.17 ms | 1.017 V | -0.00002 V/ms |
| osc lock case, 69038d6 | tt | stopped at 0.553 ms, timestep too small (node xdut.xcmp.stage) | | | | |
| osc, merged | tt | 405.1 mV | 0.004% | 0.69 ms | 1.116 V | 0.000001 V/ms |
| osc lock case, merged | tt | 405.4 mV | 0.056% | 1.38 ms | 1.116 V | -0.00001 V/ms |
| osc lock case, merged | slow | 412.9 mV | 0.77% | 1.61 ms | 1.179 V | -0.00019 V/ms |
| osc lock case, merged | fast | 399.2 mV | 0.018% | 1.22 ms | 1.017 V | -0.000006 V/ms |
| osc, peak to peak, b93af6d | tt | 403.9 mV | 0.033% | 0.69 ms | 1.114 V | -0.000005 V/ms |
| osc, peak to peak, b93af6d | slow | 408.5 mV | 0.177% | 0.74 ms | 1.177 V | -0.00004 V/ms |
| osc, peak to peak, b93af6d | fast | 397.1 mV | 0.003% | 0.64 ms | 1.014 V | -0.0000006 V/ms |
| osc lock case, peak to peak, b13abaf | tt | 403.7 mV | 0.095% | 1.44 ms | 1.114 V | -0.000011 V/ms |
The runs marked 69038d6 are `signoff sim signoff/bianco_sine.toml osc --corner tt --samples 10` and `osc --corner slow,fast --samples 0` on revision 69038d6, schematic view. The rows marked peak to peak are `signoff sim signoff/bianco_sine.toml osc --corner tt,slow,fast --samples 0 --at code=22 --at ctl_start=0 --at en_at=10u --at tstop=1.6m` on revision b93af6d, with the extracted core and the schematic blocks. THD there is 0.363, 0.416 and 0.356% and the start-up time 0.45, 0.48 and 0.27 ms at tt, slow and fast, and the start-up overshoot is 40.2, 22.9 and 47.9%, which row startup_overshoot still misses as before. The lock case marked b13abaf ran before the tails' and the trough's presets. The rows marked merged are the same bench on revision 7b8a764, which takes in the comparator's slower flip, the option trtol=0.3, the start from out's DC level and the transconductor's new sizes, and on which the lock case at tt runs to the end. The row marked c3cc71774e3e is the same bench on that earlier revision, whose clamp took its gate from cm1 and its well from ctl. The clamp is off at lock, so the figures compare. In the lock case at slow the last 20 cycles still carry 1.2% of envelope ripple, as the amplitude settles from above, but every cycle after 1.67 ms is within 5% of the final amplitude and ctl has stopped.

The lock case starts with ctl and the integrator's capacitors at 2.5 V, the top of the gm range, with the preset released and en high from 1 ns (`--at ctl_start=2.5 --at en_at=1n --at tstop=2.2m`), and rows lock_from_top and lock_from_top_slope hold it to 2 ms. Fast attack brings ctl down at about 1.6 V/ms until the clipping sine falls below the trip. ctl undershoots while pk follows the falling sine, and the PI path then walks it back at up to 0.2 V/ms.

## Mismatch

The runs below predate peak-to-peak regulation, when the amplitude's spread was out's DC spread. They have not been made again on the peak-to-peak loop.

Every mismatch sample that ran to the end is locked, with its amplitude inside 360 to 440 mV and its ctl slope under 0.00002 V/ms. The peak of out (amplitude plus DC level) lies within 2.204 to 2.209 V in every sample, so the amplitude's spread is out's DC spread. The run is `signoff sim signoff/bianco_sine.toml osc --corner tt --samples 10` on revision 69038d6, before main was merged. The same seeds on revision c3cc71774e3e, with the earlier clamp, stopped in other samples, so both runs are listed.

| Sample | Amplitude, 69038d6 | DC level, 69038d6 | ctl_v, 69038d6 | Amplitude, c3cc71774e3e |
|---|---|---|---|---|
| 1 | 403.2 mV | 1.8006 V | 1.117 V | 403.2 mV |
| 2 | stopped at 1.532 ms (vref) | | | 404.6 mV |
| 3 | 422.9 mV | 1.7810 V | 1.103 V | 422.9 mV |
| 4 | 399.3 mV | 1.8115 V | 1.123 V | stopped at 1.247 ms (t0) |
| 5 | 394.4 mV | 1.8144 V | 1.133 V | 394.4 mV |
| 6 | stopped at 1.593 ms (xdut.ib_cmp) | | | stopped at 1.550 ms (vref) |
| 7 | stopped at 1.980 ms (vref) | | | 398.1 mV |
| 8 | 414.8 mV | 1.7937 V | 1.128 V | stopped at 1.102 ms (vref) |
| 9 | 403.8 mV | 1.8019 V | 1.102 V | 403.8 mV |
| 10 | 404.8 mV | 1.8046 V | 1.139 V | stopped at 1.336 ms (vref) |

Nine of the ten seeds have a locked figure in one run or the other, from 394.4 to 422.9 mV. Sample 6 stopped in both, so amplitude_mismatch and lock_control_slope_mismatch are not measured in full and stay in signoff/pending. Before this change samples 4, 5 and 10 settled at 438 to 460 mV.

## Open items

- The osc bench's ten mismatch samples (rows amplitude_mismatch and lock_control_slope_mismatch) have not been run on the peak-to-peak loop, so the block terms above are its only mismatch figures (signoff/pending).
- The lock case (rows lock_from_top and lock_from_top_slope) has run on the peak-to-peak loop only at tt on revision b13abaf, before the tails' and the trough's presets, where it met both rows (1.44 ms, -0.000011 V/ms). It has not been run on revision b93af6d.
- integrator_offset_mismatch is met at tt with 5.97 mV of its 6 mV. The mirror XMgm_load and XMgm_out is the likely largest term (2% of 6.25 nA over 75 nS is 1.7 mV), and it was not traced.
- The release of the tails' preset adds a step of 73 to 104 mV to ctl in the integrator bench (start_jump_mv), which the loop walks back within its start-up.
- Before revision 7b8a764, runs stopped with "timestep too small" as out rose through vmid, where the comparator flips, at nodes t0, vref, ibias, xdut.ib_cmp and xdut.xcmp.stage. These stops voided three mismatch samples, whose rows stay in signoff/pending until the mismatch run is made again.
