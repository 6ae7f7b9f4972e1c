# Design failures

Each entry gives what failed, its cause and the fix. Figures are from schematic runs at tt unless the entry says otherwise.

## Operating point singular while en is low
The osc bench stopped before its first time point: gmin and source stepping failed and ngspice's transient fallback gave NaN on every node. With en low every bias current is zero, so nodes such as the transconductor's degeneration centre have no DC path. The osc bench now sets `rshunt=1e12`, which puts 1 TOhm from every node to ground and draws a few pA. The amplitude loop's smallest current is 25 nA, so the shunt does not move any figure.

## Comparator flip collapsed the timestep
The whole-chip transient stopped with "timestep too small" near a zero crossing of out, where the comparator switches, both with reltol 1e-4 and with 1e-3. Without the comparator the same run passed. The regenerative load of the comparator, with 0.5 um devices and 3 to 5 fF on its nodes, flipped faster than the simulator could follow, so the comparator now uses 1 um devices in its decision stage and 10 to 20 fF wire loads, which are closer to a drawn block.

That made the failure rarer but did not end it. Saved waveforms showed the trapezoidal method ringing from point to point on the rail-held nodes of the comparator's output inverters (plus and minus 2 mV on its output), and gear with reltol 1e-4 failed at other points. Of the option sets tried on the whole chip at tt, slow and fast, `method=trap xmu=0.3 gmin=1e-10` was the one that passed at all three corners and in the trim runs, so signoff/bianco_sine.toml sets it for every bench. xmu below 0.5 damps the ringing, and gmin of 0.1 nS adds at most about 0.2 nA to the smallest nodes, under 1% of the 25 nA hold-capacitor droop.

A block bench of the comparator with a clocked sg13g2_dfrbp_1 on sq failed the same way with every option set. An sg13g2_inv_1 on sq passed, and the osc bench loads sq with that cell.

## Preset gm grew the sine into clipping
With the integrator preset at 1.5 V the transconductor gave 34.8 uS at tt, 1.4 times the condition of oscillation. The sine grew to 0.8 V peak within 20 us of en, the buffer clipped, and the integrator walked gm back at only 0.2 V/ms. The preset is now 0.55 vref, about 1.2 V, which gives about 1.1 times the condition of oscillation at every corner because both gm and R1 scale with rppd.

## Fast attack biased the peak detector
While fast was high, the peak detector bled its hold capacitor 13 times faster, but the replica kept its current. The follower's conduction pulse then grew, pk read about 180 mV low, and fast toggled on and off every cycle. The loop settled at 590 mV peak with 17% envelope ripple. The bleed with fast high is now three times the droop current, and the replica's current is raised by the same factor, so pk minus rep still measures the amplitude while fast attack runs.

## Transconductor THD at the lowest gm setting
The transconductor's own bench gives 0.71% current THD at tt, 0.96% at slow and 0.66% at fast with ctl at 0.5 V, against its 0.5% block budget. The nominal and highest settings give 0.13 to 0.37%. At the low end the steering pairs pass under 40% of each side's current and leave weak inversion, so the split depends on the current. Wider steering devices helped, but the capacitance limit at z stops them there. In the oscillator the amplitude loop holds ctl between 1.0 and 1.2 V, where the block bench gives 0.49 to 0.68% at 1.0 V and 0.22 to 0.37% at 1.5 V. The oscillator's THD is 0.42 to 0.66% at the three corners, so the block figure stays open in signoff/pending.

## Buffer phase margin at fast with the real trim bank
The buffer's own bench, with a plain 44 kOhm for R2, gave 54 to 79 degrees of phase margin. In the stability bench the buffer drives the real trim bank at code 0, whose closed transmission gates put about 2.6 pF on out, and is biased by the real bias block. The margin there is 48.6 degrees at tt, 54.4 at slow and 40.3 at fast, against the 45 degree row. A larger compensation capacitor (384 fF instead of 250 fF) gave 64.6 degrees at fast but 41.5 at slow, with the closed-loop bandwidth falling to 4 MHz. As a second attempt the output stage's sink current was doubled to 40 uA and its PMOS widened by half, which raises the output pole. The stability bench then gave 52.7 degrees at tt, 52.4 at slow and 45.8 at fast, with fb of 17.8, 18.8 and 15.4 MHz. In the whole sign-off run with that buffer, however, the osc run at tt, the trim runs at tt and fast, and three mismatch samples stopped with timestep too small, so function_typical had no figure. The buffer was put back to its first sizing, and the row stays open in signoff/pending with its first figure. The compensation network still wants a second look, and the simulator's fragility has to be solved first.

## Amplitude spread under mismatch
Ten fixed-seed mismatch samples at tt gave 403.8 to 459.5 mV in the nine runs that finished, against 360 to 440 mV, and the spread is one-sided. The buffer's offset (5.5 mV sigma on its own bench) and the transconductor's output offset current (about 130 nA rms, 10 mV rms on out through R1) move out's DC level one for one, and the integrator's input pair and the detector's two followers add to it. The row stays open in signoff/pending until each term is measured on its own bench under mismatch.

## Loop balance moved by gmin in mismatch runs
Mismatch samples 4, 5 and 10 of the osc bench at tt settled with pk 35 to 40 mV above rep, so the amplitude sat at 438 to 460 mV, and in samples 4 and 10 fast attack fired every 0.33 ms. A rerun of sample 5 with a 0-V source in series with every branch at vg showed the comparison stage driving 0.74 nA into vg at the loop's balance, and the same current leaving through the top plates of the four integrator capacitors (0.125 nA each), the OTA's input gate (0.12 nA) and the off preset PMOS (0.12 nA). None of these can carry a DC current, and an operating point of the same sample at the same node voltages shows none. With gmin at 1e-12 in place of the project's 1e-10, sample 5 settled at +2 mV, so the currents are gmin's 0.1 nS to ground on those nodes, about 0.12 nA at 1.2 V. The comparison stage ran at 1.6 nA without degeneration, so 0.74 nA moved its balance by 38 mV.

The integrator now places the capacitors' top plates on zero, where the OTA supplies any such current through Rz, and drops the PMOS half of the vg preset switch. Its comparison runs at 12.5 nA with 8 MOhm of degeneration on each side (75 nS) and integrates on 64 pF, so a tenth of a nA moves the balance by about 1.3 mV. The first try, 16 MOhm a side (47 nS), left the loop too slow at the slow corner, where rhigh is 25% higher: the amplitude was still falling through 1% of ripple at 2.4 ms. The option set belongs to the whole project and was left as it is.

## Timestep failures that remain
With the options above, one of the ten mismatch samples (sample 7, at 1.89 ms) and one trim hold run (fast process at -40 C and 3.0 V, at 0.19 ms) still stop with "timestep too small". The rows that these runs feed are listed in signoff/pending as not measured.

## Integrator latched at its top rail when started at the highest gm
The review run that starts the chip with ctl set to 2.5 V did not lock within its 2.4 ms. ctl went to vdd and stayed there, although pk stood 0.7 V above rep and fast attack was asserted, so the sine ran rail to rail (1.24 V peak at tt, 1.08 V at slow). It was a slow recovery, not a latch: 1.6 nA of PI current and 6 nA of fast attack into 32 pF move ctl down by only 0.24 V/ms, so the loop needed about 9 ms. The integrator now clamps ctl just above the gm range, discharges 100 nA into 64 pF during fast attack (1.56 V/ms) and slews at 0.2 V/ms in its PI path. Started at 2.5 V with the preset released, it settles within 5% in 1.62 ms at slow and 1.17 ms at fast. At tt the same run stops with timestep too small at 0.553 ms at a comparator flip, so the lock_from_top rows stay in signoff/pending for tt.

Fast attack at eight times the old slew also cut gm far below the condition of oscillation after the first cycle of a start from 0 V (788 mV at tt), because pk bleeds only 60 mV per cycle while fast is high. The sine collapsed to a few mV and regrew over 0.5 ms. The trip was moved from about 50 mV to about 100 mV above the balance (n Ut ln 16), so that a normal start-up overshoot leaves fast attack off.
