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
The transconductor's own bench gives 0.71% current THD at tt, 0.96% at slow and 0.66% at fast with ctl at 0.5 V, against its 0.5% block budget. The nominal and highest settings give 0.13 to 0.37%. At the low end the steering pairs pass under 40% of each side's current and leave weak inversion, so the split depends on the current. Wider steering devices helped, but the capacitance limit at z stops them there. In the oscillator the amplitude loop holds ctl between 1.0 and 1.2 V, where the block bench gives 0.49 to 0.68% at 1.0 V and 0.22 to 0.37% at 1.5 V. The oscillator's THD is 0.42 to 0.66% at the three corners, so the block figure stays open in signoff/pending. With the input-loop sizes of the entries below, the bench gives 0.68, 0.96 and 0.56% at ctl 0.5 V and 0.15 to 0.23% at 1.5 V.

## Buffer phase margin at fast with the real trim bank
The buffer's own bench, with a plain 44 kOhm for R2, gave 54 to 79 degrees of phase margin. In the stability bench the buffer drives the real trim bank at code 0, whose closed transmission gates put about 2.6 pF on out, and is biased by the real bias block. The margin there was 48.6 degrees at tt, 54.4 at slow and 40.3 at fast, against the 45 degree row. A larger compensation capacitor (384 fF instead of 250 fF) gave 64.6 degrees at fast but 41.5 at slow, with the closed-loop bandwidth falling to 4 MHz. As a second attempt the output stage's sink current was doubled to 40 uA and its PMOS widened by half, which raises the output pole. The stability bench then gave 52.7 degrees at tt, 52.4 at slow and 45.8 at fast, but in the whole sign-off run with that buffer the osc run at tt, the trim runs at tt and fast, and three mismatch samples stopped with timestep too small, and the buffer was put back.

The cause is the spread of the loop's crossover against its second pole. The crossover is set by passives (the 120 kOhm degeneration and the 250 fF capacitor), which are lowest at the fast corner's bcs values, while the second pole, about gm of XMO times Cc over the load and drive-node capacitances, is slowest at 125 C. In ngspice runs of the stability bench's buffer part outside signoff, a 100 fF test load on drive took the fast margin from 40.3 to 27.9 degrees, and on the node between XRC and XCC to 29.0, while the mirror and cascode nodes moved it by a degree or less. A longer XRC (62 kOhm) lowered the margin to 19 to 28 degrees.

The third attempt keeps the 40 uA sink and an 18u output device, and shortens XRC to 65u (34 kOhm). `signoff sim ... stability --corner tt,slow,fast` gives 64.5, 79.6 and 49.3 degrees, with fb of 17.1, 18.2 and 14.7 MHz. The buffer's own bench (buffer_ac) gives fb of 19.5, 7.15 and 16.5 MHz. The slow figure is low because the closed-loop response at the wcs passive corner dips to -3.5 dB near 8 MHz before it peaks at about 18 MHz, and the row reads the first -3 dB crossing. The first sizing already dipped to -2.7 dB there. In the same runs outside signoff, 15 fF more on each source node of the buffer's pairs brought the first sizing to 7.7 MHz and the present one to 6.5 MHz, so the drawn buffer's extraction must be checked against buffer_bandwidth. The osc run at tt with this buffer finished without a timestep failure.

## Amplitude spread under mismatch
Ten fixed-seed mismatch samples at tt gave 403.8 to 459.5 mV in the nine runs that finished, against 360 to 440 mV, and the spread is one-sided. The buffer's offset (5.5 mV sigma on its own bench) and the transconductor's output offset current (about 130 nA rms, 10 mV rms on out through R1) move out's DC level one for one, and the integrator's input pair and the detector's two followers add to it. The row stays open in signoff/pending until each term is measured on its own bench under mismatch.

## Loop balance moved by gmin in mismatch runs
Mismatch samples 4, 5 and 10 of the osc bench at tt settled with pk 35 to 40 mV above rep, so the amplitude sat at 438 to 460 mV, and in samples 4 and 10 fast attack fired every 0.33 ms. A rerun of sample 5 with a 0-V source in series with every branch at vg showed the comparison stage driving 0.74 nA into vg at the loop's balance, and the same current leaving through the top plates of the four integrator capacitors (0.125 nA each), the OTA's input gate (0.12 nA) and the off preset PMOS (0.12 nA). None of these can carry a DC current, and an operating point of the same sample at the same node voltages shows none. With gmin at 1e-12 in place of the project's 1e-10, sample 5 settled at +2 mV, so the currents are gmin's 0.1 nS to ground on those nodes, about 0.12 nA at 1.2 V. The comparison stage ran at 1.6 nA without degeneration, so 0.74 nA moved its balance by 38 mV.

The integrator now places the capacitors' top plates on zero, where the OTA supplies any such current through Rz, and drops the PMOS half of the vg preset switch. Its comparison runs at 12.5 nA with 8 MOhm of degeneration on each side (75 nS) and integrates on 64 pF, so a tenth of a nA moves the balance by about 1.3 mV. The first try, 16 MOhm a side (47 nS), left the loop too slow at the slow corner, where rhigh is 25% higher: the amplitude was still falling through 1% of ripple at 2.4 ms. The option set belongs to the whole project and was left as it is.

## Timestep failures that remain
With the options above, one of the ten mismatch samples (sample 7, at 1.89 ms) and one trim hold run (fast process at -40 C and 3.0 V, at 0.19 ms) still stop with "timestep too small". The rows that these runs feed are listed in signoff/pending as not measured.

## Integrator latched at its top rail when started at the highest gm
The review run that starts the chip with ctl set to 2.5 V did not lock within its 2.4 ms. ctl went to vdd and stayed there, although pk stood 0.7 V above rep and fast attack was asserted, so the sine ran rail to rail (1.24 V peak at tt, 1.08 V at slow). It was a slow recovery, not a latch: 1.6 nA of PI current and 6 nA of fast attack into 32 pF move ctl down by only 0.24 V/ms, so the loop needed about 9 ms. The integrator now clamps ctl just above the gm range, discharges 100 nA into 64 pF during fast attack (1.56 V/ms) and slews at 0.2 V/ms in its PI path. Started at 2.5 V with the preset released, it settles within 5% in 1.62 ms at slow and 1.17 ms at fast. At tt the same run stopped with timestep too small at 0.553 ms at a comparator flip. With the comparator's slower flip and trtol=0.3 (revision 7b8a764) it runs to the end and settles in 1.38 ms.

Fast attack at eight times the old slew also cut gm far below the condition of oscillation after the first cycle of a start from 0 V (788 mV at tt), because pk bleeds only 60 mV per cycle while fast is high. The sine collapsed to a few mV and regrew over 0.5 ms. The trip was moved from about 50 mV to about 100 mV above the balance (n Ut ln 16), so that a normal start-up overshoot leaves fast attack off.

## Runs stopped at the comparator's flip
Mismatch sample 7 at tt stopped at 1.517 ms with "timestep too small" at node xdut.xcmp.stage, and the nominal tt run of the same circuit with chgtol=1e-16 added stopped at 0.920 ms at node vref. A copy of each deck that saved the comparator's nodes showed the same event. The last accepted step, 16 to 17 ns long, held the whole regenerative flip of the decision pair (left from 2.41 to 2.59 V and right from 2.84 to 2.44 V in sample 7), and Newton then failed at every smaller step, so ngspice named whichever node had the largest error. With method=gear the same sample stopped at 1.050 ms at node t0. chgtol=1e-16 made no difference at the flip, because ngspice scales the charge tolerance by the node's whole charge to ground. The comparator block bench stopped the same way at fast (at node ib) with 1 ns steps.

The decision pair's tail went from 8 uA to 1 uA. Its flip (left - right through +-0.2 V) now takes 42 ns at tt against 15 ns, the delay from a crossing to sq grows from 0.17 to 0.29 us, the hysteresis falls from 41 to 25 mV and the kickback on vmid from 14.5 to 5.2 mV. The comparator block bench then passed at tt, slow and fast, and sample 7 and the nominal run at tt completed.

Two crossing runs still stopped, ss with bcs passives at 0.566 ms (node ibias) and ff with wcs passives at 0.961 ms (node xdut.xcmp.buf1). Their saved nodes showed the next stage: stage slewed through buf1's threshold over 80 ns, and buf1, buf2, cmp and sq then switched inside one 20 ns step. A chain of four sg13_hv inverters on its own shows why. Its output went from 0 to 3.3 V inside one 17 ns step, because with trtol at its default of 7 the truncation error test never shortens the step across a logic edge, and 10 fF on each node changed nothing. With trtol=1 the step falls to 0.7 ns at the edge. Both crossing runs complete with trtol=1, and the tt figures stay within 0.01% of their values (405.34 against 405.34 mV, THD 0.508%). trtol=1 cost 38% more CPU at tt with the 20 ns step limit. The option set now has trtol=1, and the osc bench limits its step to 40 ns, which leaves the edges to the truncation error test and takes 336 s at tt against 310 s before (amplitude 405.49 mV, THD 0.509%, 92.523 kHz).

The trim bench's hold run at ff, -40 C and 3.0 V (code 33) still stopped, at 0.254 ms at node vref, with the 40 ns step. Its saved nodes showed the comparator's decision pair in the middle of its flip across one 40 ns step: left - right passes through +-50 mV in about 10 ns at every corner with the 1 uA tail. Two MIM capacitors of 0.29 pF on left and right now stretch that core of the flip to 34 to 42 ns at tt, slow, fast and ff at -40 C (comparator block bench with 0.1 ns steps), so it spans several steps. The delay from a crossing of vmid to sq grows to 0.51 to 0.62 us and the hysteresis is 31 to 41 mV. The same hold run then completes its 1.2 ms (104.16 kHz, 410 mV, THD 0.75%).

With trtol=1 two runs still stopped at the comparator's first inverter: mismatch sample 20003 at tt at 1.620 ms (node xdut.xcmp.buf1, `make robustness`) and the osc bench on the drawn core at tt at 0.195 ms (node xdut.xcmp.mirror). Saved nodes showed stage slewing at about 14 mV/ns through buf1's threshold while the steps stayed near 30 ns, so buf1, buf2, cmp and sq switched inside one step. trtol=0.3 shortens the steps there, and both runs then complete. The osc bench at tt takes 409 s against 336 s with trtol=1 and 310 s with the default, with the same figures (405.47 mV, THD 0.509%, 92.523 kHz).

## Operating point reached only through the transient fallback
With en low, the osc bench's operating point failed gmin and source stepping and converged through ngspice's transient fallback in 6 of 37 decks (tt, slow and fast with ten samples each, and the four crossings). The printed solutions put the transconductor's degeneration centre, its sources and the cascode nodes at up to 3.37 V with vdd at 3.3 V. Without ib these nodes form an island that only junction leakage sets. The transconductor now has a power-down clamp: a sense of ib like the comparator's drives ctl_p and ctl_n to vdd, which turns the feedback devices off, and ties the degeneration centre to vss. The same 37 decks then converge with no fallback. The 1 TOhm shunt on every node moved from the osc deck into the option set that every bench uses.

## Start-up from 0 V overshot
out sat at 0 V while en was low, because every bias current stopped, so the core had to charge C1 and C2 to 1.8 V at enable. The step excited the first cycle to 790 mV of amplitude at tt, and the amplitude stayed near 600 mV for 0.25 ms. The buffer's bias now comes from a reference of its own that en does not switch, so the buffer holds out at z's DC level (1.80 V at tt) while en is low and draws 78 uA then. The sine now grows from 64 mV in the first 20 us, but the preset gm still lets it reach 608 mV at 60 to 100 us before the loop pulls it back (osc bench at tt, schematic). The next entry describes the attempts on the overshoot that remains.

## Start-up overshoot from out's DC level
With out held at its DC level, the first cycles still overshot the settled amplitude by 35.2% at tt, 22.1% at slow and 48.8% at fast (osc bench, extracted core, .ci/run on revision 2b1a52b). The envelope grows at A/(2 C1), 10 mV/us for each uS of excess gm, which is a factor of about 1.28 per cycle and uS. The preset put ctl at vcm (1.2 V) while the loop locks at 1.18, 1.11 and 1.02 V at slow, tt and fast, which is about 0.6, 2.2 and 4 uS of excess gm, so the sine grew by 1.2 to 2.7 times a cycle when it reached 400 mV. The detector sees a new peak once a cycle and fast attack trips about 100 mV above the balance, so nothing acted before the first large peak. The first peak stays within 10% only if gm is within about 0.4 uS (15 mV of ctl) of its locked level when the sine reaches 400 mV, and the locked level spreads over 0.16 V of ctl, so no fixed preset can meet the row at all three corners.

Saved nodes showed two more causes. The comparison stage's mirror (10u/30u, about 3 pF of gate) charges at 12.5 nA for about 130 us after en, and the integrator does not integrate before then. pk starts near 1.3 V, because the follower charges it without a sink while en is low, and it droops at 2 mV/us, so for about 100 us it hides how small the sine is.

The first attempt (see above) held out at its DC level while en is low.

The second attempt (revision 49bfc91) added a proportional path, a copy of the comparison pair at 50 nA whose current flows into zero. The OTA holds vg, so that current passes through Rz alone and adds 0.22 V/V on ctl without integrating. vcm and the preset went to 1.1 V and the integrator capacitor to 32 pF. At tt (`signoff sim signoff/bianco_sine.toml osc --corner tt --samples 0`, extracted core) the overshoot fell to 15.6% and every other row of the osc bench held: envelope ripple 0.014%, 404.0 mV, THD 0.34%, start-up 0.23 ms, 151.7 uA, ctl 1.121 V, lock_from_top 0.74 ms. The integrator stood 11 mV above its locked level when the sine arrived, because it had integrated upward during the 0.2 ms growth from a few mV, and pk lagged the growing sine by about 45 mV, which together left 27 mV of ctl in excess. An ngspice run of the same netlist outside signoff at fast (0.6 ms) showed 537 mV in the first cycles, about 35% over the settled amplitude, because pk still sat near rep at the release and the proportional path had almost nothing to act on. Slow was not run.

The third attempt (revision c4478eb) keeps the proportional path with smaller mirrors, so that it is up within a few us of en, and adds three things. While en is low, zero is held at 0.8 V (8/22 of vref) while the core's preset holds ctl and vg at 1.21 V, so the integrator's own level starts 0.2 to 0.4 V below lock. A start boost, a pair that compares pk with a second replica 0.19 V below rep, draws 75 nA out of zero while the sine is under about 250 mV, which holds ctl 0.15 V higher and fades before lock. A weak PMOS pulls pk to about a threshold above vss while en is low. ctl then starts near 1.1 V at every corner. The integrator capacitor is 16 pF, four times faster than before, so that the integrator closes the gap to lock within the start-up. vcm and the preset are as before. The osc bench (`signoff sim ... osc --corner tt --samples 0` and `--corner slow,fast`, extracted core) gives:

| Corner | startup_overshoot_pct | Start-up | Envelope ripple | Amplitude | THD | ctl_v | ctl slope | lock_from_top |
|---|---|---|---|---|---|---|---|---|
| tt | -0.004% | 0.45 ms | 0.027% | 403.6 mV | 0.31% | 1.120 V | -0.00003 V/ms | 0.39 ms |
| slow | 6.3% | 0.74 ms | 0.028% | 406.7 mV | 0.35% | 1.182 V | -0.00003 V/ms | 0.61 ms |
| fast | 0% | 0.14 ms | 0.11% | 398.3 mV | 0.33% | 1.024 V | 0.00015 V/ms | 0.40 ms |

The sine approaches from below at tt and fast. At slow the first start decays while the integrator raises ctl, and when the sine grows again ctl stands 0.15 V above lock, so it reaches 432 mV before fast attack trips, which sets the 6.3%. The supply current at tt is 152.2 uA. Two mismatch samples at tt (`--samples 2`) gave 397.9 and 413.1 mV, -0.002 and -0.001% of overshoot and ctl slopes under 0.0002 V/ms. The integrator and integrator_offset benches at the three corners met their rows (swing 2.75 to 2.80 V high and under 2 mV low, balance 0.65 to 1.17 mV, attack margin 74.8 to 123.0 mV), as the integrator's core was unchanged.

The stability bench lost its slow corner, though (`signoff sim ... integrator integrator_offset stability --corner tt,slow,fast --samples 0`, schematic). In the branch that probes the integrator's loop, gmin and source stepping failed at slow and ngspice's transient fallback left the preset asserted (preset at 2.1 V), which ties vg to ctl, so the AC sweep found no crossover and the bench's five rows went unmeasured there. The same bench on the circuits of revision a2d83e8 converges by gmin stepping and gives 94.6 degrees. The feedback network differs only in its four 8 pF capacitors fewer and its zero node brought out as a port, which leaves the DC circuit the same, and a node set on zero did not help. The device at the cause was not found in the time given to this item. tt and fast gave 90.7 and 86.5 degrees.

No attempt met every row at every corner, so the integrator and the benches are back as on main, and the overshoot stays open in signoff/pending with the third attempt's figures as the best. A next try should keep the third attempt's start scheme with the 32 pF of the second, or find why the stability bench's operating point fails at slow with 16 pF before anything else.

## Wire-load estimates in the drawn core's LVS
The first LVS of the drawn core failed before any comparison, because the schematics of the core, the transconductor, the buffer and the trim bank hold their estimated wire loads as plain capacitors, which LVS refuses as ideal elements. The oscillator's schematic view still needs those estimates. `make schematic` therefore writes copies of the four files without their plain capacitors into build/schematic/, and signoff/core.toml compares the layout against those copies. The extracted netlist takes the place of the estimates wherever the core is simulated from its layout.

## Comparator flip stopped the osc run on the extracted core
With the core simulated from its extracted layout, the osc bench at tt stopped with "timestep too small" at 0.438 ms, naming xdut.xcmp.right. A copy of the deck that saved the comparator's nodes stopped at the same time. out was rising through vmid, and right fell from 3.10 V to 2.58 V within 60 ns while left rose, which is the regenerative flip of the cross-coupled loads XMcross_l and XMcross_r. This is the failure described under "Comparator flip collapsed the timestep" above. The extracted core moves every crossing a little, and this one falls where the simulator cannot follow the flip. The comparator was unchanged at the time.

Up to the stop the core oscillated at 90.52 kHz, against 92.40 kHz for the schematic over the same 0.2 to 0.44 ms. The extracted capacitance at z and n accounts for this 2.0% (doc/core_layout.md). The run reached 0.44 ms in 238 s, against 64 s for the schematic.

The decision pair's tail was later cut to 1 uA and trtol set to 1 ("Runs stopped at the comparator's flip" above). With those changes and the transconductor's power-down clamp, the osc bench at tt ran to its end on the extracted core with merged fingers.

## Transconductor control nodes float while en is low
Before en rose, the extracted core drew 311 uA from vdd in the same run, against 7 nA for the schematic. With ib at zero nothing drives ctl_p and ctl_n, so their level is set by leakage. In the schematic they float to 2.88 V. In the extracted core, whose junctions differ, they settle at 1.45 V, so M3P and M3N conduct into the fold nodes, the steering devices pass that current to vss and z, and z rises to 2.38 V. The start-up after en is the same as on the schematic. The power-down clamp ("Operating point reached only through the transient fallback" above) now drives ctl_p and ctl_n to vdd and ties the degeneration centre to vss while ib is zero. The clamp is drawn in the core, and the osc bench at tt on the extracted core draws 78.3 uA before en, the same as the schematic. That current flows in the buffer and its bias reference, which en does not switch.

## Transconductor common-mode loop at 18 degrees
The stability bench now breaks the transconductor's two input loops at their feedback gates and probes them for a differential and a common-mode signal. With the first sizing the common-mode margin was 25.5 degrees at tt, 33.1 at slow and 18.4 at fast, and the differential margin 67 to 74 degrees. For a common-mode signal the degeneration carries no current, so src is a high-impedance node and each loop is a two-stage amplifier whose compensation capacitors act as Miller capacitors through deg_mid. By hand estimate its second pole, gm of XM2 over the capacitance at ctl and src, sat near 10 MHz, close to the 8 to 10 MHz crossover, and the 2u/4u load diodes of the error amplifiers added a mirror pole near 14 MHz. XM2 and XM3 are now 1 um long at the same area, which raises gm of XM2 against its gate capacitance, the loads are 1.5u/1.5u, and a 23 kOhm rppd sits in series with each compensation capacitor. The error amplifiers run 2.5 uA instead of 2 uA. The margins are now 56.9, 54.5 and 49.1 degrees common mode at tt, slow and fast, and 70.1, 66.6 and 74.1 degrees differential (`signoff sim ... stability`), with src carrying 30 fF of wire load, 20 fF more than its first estimate, for extraction. In ngspice runs outside signoff, each further 10 fF at src cost about 1.5 degrees of common-mode margin at fast.

## gm phase lag at f0
The oscillator ran 7% below the passives' frequency at tt, and the gm phase explained most of it. The gm bench now prints the phase of gm at 100 kHz over the lock range of ctl (1.0 to 1.5 V), which was -1.64 degrees at tt, -1.43 at slow and -2.15 at fast. An ngspice run outside signoff, with ammeters at the fold, steering and mirror devices, put 1.15 degrees at 100 kHz, ctl 1.5 V and tt in the input loops, whose differential crossover (4.8 MHz at tt, 3.5 MHz at fast) sets the lag as about f over the crossover, and 0.7 degrees on the half of the signal that passes the output mirror at mir_in. The fold nodes and steering pairs add little. At fast and ctl 1.0 V the mirror still adds 0.9 degrees on its half, so it weighs more at low gm, where it carries less current.

The sizes for the common-mode margin above raise the differential crossover to 10.9, 14.2 and 7.5 MHz. With the stacked-diode output mirror at 14.4u/3.6u that gave -0.91 degrees at tt, -0.81 at slow and -1.18 at fast (transconductor_gm, `signoff sim` at the three corners).

Three other ways met 1 degree at fast and were not kept. The first two raised the current THD. With the error amplifiers at 4 uA, 0.4 pF capacitors and an 8u/2u mirror, the transconductor_gm and transconductor_thd benches gave -0.58, -0.49 and -0.79 degrees, but the THD at the lowest gm rose from 0.96 to 1.33% at slow. In ngspice runs of variant netlists outside signoff (the gm bench's drive with the bias block's current), the 0.2 pF capacitors with an 8u/2u stacked mirror gave -0.83 degrees at fast, and with a 12u/3u one -0.99 degrees, but the THD at slow rose to 1.01 and 0.98% at the lowest gm and to 0.260 and 0.226% at the nominal gm, against 0.957 and 0.221% before.

A wide-swing cascode for the output mirror met the row as well and was taken out again. Its bases take their gates from mir_in and its cascodes from a 1 uA diode, so the signal sees one pole at mir_in instead of two, and a PMOS cascode on the same bias held the n-side steering drain near z. The gm bench gave -0.68, -0.57 and -0.94 degrees, and the THD bench with z held at 1.80 V gave lower figures than before at every setting. The output resistance at z fell from 11.77 to 11.46 MOhm at slow, and the osc bench at tt gave 0.61% THD against 0.50% with the stacked mirror, at 93.97 kHz and 403.0 mV. A variant of the THD bench with z swinging like out, run outside signoff at tt, shows the same rise, from 0.57 to 0.67% at ctl 1.0 V, and it goes with the PMOS cascode, which holds the n-side steering drain still while the z-side drain swings. Without that cascode (again outside signoff) the n-side drain sits at one Vgs, about 0.6 V, and the unequal drain voltages of the two steering devices leave a systematic output offset of about 55 nA. The row transconductor_gm_phase therefore stays open at fast with the stacked mirror, as its third attempt.

The new sizes also move the random output offset. Twenty fixed-seed mismatch draws of the gm bench at tt and ctl 1.0 V give 101 nA rms at z, against 89 nA with the first sizing, about 8 mV rms at out through R1. With 3u/1u error-amplifier loads the same draws gave 110 nA, most of it from the shorter loads, which is why the loads are now 1.5u/1.5u.

## Stability bench could not find transconductor_core
The first run of the stability bench with the transconductor probes stopped with "unknown subckt" for transconductor_core. signoff supplies the schematic of a cell only when the deck instantiates that cell by its own name, and the probe instantiates the inner subcircuit. The bench now also holds a closed copy of the transconductor cell, biased from the second bias block, which brings in the file that defines both. Once the oscillator simulated the core from its extracted layout, the transconductor was no longer a cell of its own and the same error returned, so the bench now includes circuits/transconductor.spice itself, as it does the buffer's and the trim bank's schematics.

## Schematic osc run stopped at the comparator's output inverters
On revision ae2d5a4 (the transconductor and buffer of revision 0050157), the osc bench at tt on the schematic view stopped with "timestep too small" at 2.3504 ms, naming t0. A copy of the deck that saved the comparator's nodes and the trim pins stopped at the same time. t0 stayed at 0 V. The decision pair had flipped about 100 ns before (right from 3.27 to 2.57 V within 60 ns), stage then rose slowly through buf1's threshold (0 to 1.47 V over 120 ns), and at the stop buf1 was falling through mid-rail while buf2 began to rise. The vdd current grew from 155 to 267 uA over the last 60 ns, which is the crossing current of buf1. The last steps were about 15 ns long. This is the logic-edge failure of "Runs stopped at the comparator's flip" above, at tt and with trtol=1. The osc run on the extracted core of the same revision passed the same edges and completed.

Revision 4bebc5f then put MIM capacitors on left and right. On revision b99e064, which holds them, the schematic run completes and the run on the extracted core stops instead, at 0.1949 ms with "timestep too small" at node xdut.xcmp.mirror. Its saved nodes show the next stage again. left - right now passes through zero over about 200 ns, but stage rises from 0.1 to 1.12 V within 90 ns, through buf1's threshold, while the steps are 28 to 34 ns long, and the vdd current jumps from 159 to 210 uA in the last step as buf1 starts to switch. The edge from stage into buf1 is still where the simulator fails, in one view or the other. The comparator is not changed here, and the case stays in signoff/pending.

## Stability bench operating point with the 1 TOhm shunt
On revision ae2d5a4 the stability bench at tt failed its operating point, on the schematic view too. Gmin and source stepping failed, and the transient fallback stopped at node ibias1. The same deck converged in a copy of the configuration without rshunt in the option set, and gave the margins recorded in the README (64.5, 70.1, 56.9 and 74.9 deg at tt). The shunt joined the option set and the loop probes joined the bench apart from each other, and the two first met in revision 0050157. The bench then set gmin=1e-12 of its own for the integrator's 1 GOhm DC path. Revision 4bebc5f dropped that option and closes the integrator's loop through 100 MOhm instead. On revision b99e064, which holds that change, the bench converges at tt with rshunt in the option set and gives 64.5, 70.1, 56.9 and 74.9 deg.

## Stability bench without an operating point
With the amplitude loop's new integrator, the stability bench reached its operating point at tt and slow only through the transient fallback, and the AC sweep then found no crossover of the integrator's loop. A copy of the deck without the closed copy of the integrator converged at tt by source stepping and gave 90.7 deg. The bench now holds the buffer and transconductor loops and the integrator's open loop in two branches of one deck, selected by a parameter and rebuilt between the analyses, and it reads the integrator's schematic itself instead of placing a closed copy. Its own gmin of 1e-12 is gone, and the integrator's loop is closed at DC through 1 GOhm again. At tt, slow and fast every margin is measured with no fallback (stability bench, schematic): buffer 64.5, 79.6 and 49.3 deg, integrator 90.7, 94.6 and 86.5 deg.

## gmin in the shared option set
gmin of 0.1 nS moved the amplitude loop's balance under mismatch (see above). With the comparator's flip slowed and trtol=0.3, the option set's gmin went back to ngspice's default of 1e-12. The osc bench on the drawn core then ran at tt, slow and fast to the end: 403.9, 406.8 and 398.6 mV, THD 0.35, 0.39 and 0.35% (schematic blocks with the merged extraction of the core).

## CI time with the drawn core
The osc bench on the merged extraction of the core took about 10 minutes a run at each corner with trtol=0.3, against about 7 on the schematic, which would have put CI well past 30 minutes. The same runs, cut at earlier times, show the loop locked by 1.4 ms (envelope ripple 0.15, 0.62 and 0.03% at tt, slow and fast) and the frequency within 0.03% of its final value by 0.8 ms. The osc bench now stops at 1.6 ms, and the trim runs at 0.8 ms.


## Two option sets
signoff/core.toml kept an option set of its own (gear, reltol 1e-4, gmin 1e-10) for its DC bench after the oscillator's set changed. It now uses the oscillator's set. `signoff run signoff/core.toml` passes with it, with out_dc_error at 2.55, 2.89 and 2.37 mV at tt, slow and fast, and no operating point needed the transient fallback.

## Counter testbench and sign-off runs
No check of the counter's RTL has failed. The first compile of the functional testbench stopped in Icarus, which accepts only input arguments on a function, so the function that draws a random phase could not pass the seed as inout. The function now draws from the testbench's own seed variable, which keeps every draw fixed.

The first `signoff sim ... logic --out build/logic` stopped with "build/logic holds files that signoff did not write", because the script had run by hand into the same folder. Runs by hand now write build/icarus and build/orfs, and signoff keeps build/logic and build/flow.

`signoff run signoff/bianco_sine.toml --only faults` first runs every row of the configuration on a clean copy, as the baseline of the fault. In this working tree the oscillator's rows stopped at once, because build/schematic had not been made, and the block benches took about a minute. With the drawn core built, the same command would also run the osc and trim benches at every corner. To check the logic fault alone, run it before `make gds schematic merged`, or inside a whole sign-off run.

## Model oscillation died at code 0
The first model bench run at tt stopped because the record of code 0 at -40 C held 16 cycles instead of 20. Each model run started its gm control where gm met (1 + C1/C2)/R1, but the lags of the VD-DIBA grow with frequency and raise the gm that oscillation needs, most at code 0 (124 kHz at tt). The sine decayed for 0.4 ms until the integrator had raised gm. Every model run now starts its gm control 15% above the condition, and the transconductor's limit holds the sine near 400 mV until the loop takes over.

## Model frequency above the transistors at fast
The model of revision ad8ea1f gives 111.10 kHz at code 22 at fast against 108.76 kHz on the transistors, 2.15% against the 2% row model_agreement (1.37% at tt and 1.25% at slow). Its buffer phase first came from the buffer's schematic, -0.78 deg at tt, and the extracted core gives -0.85 deg, so the bench now reads it from the drawn core. The remaining gap grows with the gm phase, which is -1.15 deg at fast against -0.85 at tt, and the transconductor's gm still comes from its schematic because its output current cannot be measured on the extracted core. The row stays open as its first attempt.

## Model frequency above the transistors, second attempt
On revision 1c627f0 the unchanged model still gave 111.10 kHz at fast, while the transistor oscillator now read 108.15 kHz over the 20 cycles before 0.5 ms, so model_agreement stood at 2.73% there. The cause was looked for before any change, in runs outside signoff at fast.

- Small signal. An AC run of the extracted core alone, with ctl held, an AC source on vref and the 10 pF and 100 kOhm load, was fitted with one pole pair between 70 and 150 kHz. The pair crosses into the right half-plane at ctl 1.00 V and 109.34 kHz. The model in the same AC run crossed at about 111.3 kHz, so 1.7% of the gap is in the linear network, not in the amplitude or the loads of the oscillator.
- Missing capacitance. The rppd model carries its own capacitance to the substrate, which the model's wiring read of the extraction does not see. R1's eleven units hang 101 fF on z (an AC run of R1 alone), and the trim bank's closed switches 441 to 447 fF each, open ones 52 to 54 fF on each terminal. With these added, the model's pair crossed at about 109.9 kHz.
- gm phase after extraction. With out forced at its operating point, the node equation at z gives the drawn core's transconductor current. At ctl 1.0 V it has -1.45 deg at 100 kHz against -1.18 deg on the schematic, and 27.2 against 27.0 uS. With gm and phase from the drawn core, the model's pair crossed at about 109.4 kHz, within 0.1% of the core.
- Settling. The transistor run at fast had not settled by 0.5 ms. Over its last 20 cycles the amplitude was still 543 mV and the frequency rose as the amplitude fell. A 1.3 ms run of the same deck gave 108.53 kHz before 0.6 ms and 108.91 kHz once the amplitude had settled at 399 mV.
- Loads of the oscillator. With the peak detector and the comparator on out, biased from ideal sources, the same AC run gave the same pole pair (109.34 kHz at ctl 1.00 V), because the buffer drives out through about 36 Ohm. The follower's charge pulse at each positive peak is a large-signal effect that this run does not show. A run with the bias block in place of the ideal sources reached its operating point only through ngspice's transient fallback, with out at 1.34 V, and was not used. The bias block gives 4.97 uA into each of the core's bias inputs at fast, against the 5 uA of the block decks.

The model now builds R2 as the chain of the trim bank with the switch and rppd capacitance at each tap, adds R1's rppd capacitance to z, and takes gm and its phase from the drawn core's open loop (doc/model.md). The transistor run stops at 0.6 ms instead of 0.5 ms. No figure was fitted to the transistor oscillator. The model bench (`signoff sim ... model`, one corner at a time, with `--samples 0`, on the files of revision b26f505) gives:

| Figure | tt | slow | fast |
|---|---|---|---|
| Transistor oscillator, 20 cycles before 0.6 ms | 91.68 kHz | 77.31 kHz | 108.53 kHz |
| Model | 91.73 kHz | 77.30 kHz | 109.13 kHz |
| freq_error_pct | 0.05% | 0.01% | 0.55% |
| trim_step_pct | 1.84% | 1.80% | 1.84% |

The row is met at all three corners in this second attempt. The old model was not rerun at tt and slow on revision 1c627f0. The planted fault of segment 5's switch, applied to a copy of the same files, still fails model_trim_step at tt with this bench (19.55%, and model_agreement 21.35%).

## Frequency shift over its budget
The model splits the shift of code 22 from its passives into its terms (doc/model.md). At slow the model gives 6.27% and the transistors 7.43%, over the 6% that the frequency budget allows there. The buffer's lag is the largest term, 3.5% at every corner, because at 100 kHz the buffer lags by 0.7 to 1.04 deg, more than one pole at its closed-loop bandwidth would give. The slow corner still trims at code 2, and no change was made to the buffer here. With the model of the second attempt above, the model and the transistors both give 7.24% at slow, of which the rppd and switch capacitance of R1 and the trim bank take about 1.2%.


## Counter bench stop on an unsaved node
A first counter deck ended the run with `stop when v(done_v) > 0.5` while its `.save` line listed only out. ngspice then printed `Error: v(done_v): no such node` at every time point and ran to tstop, and signoff voids a run on any such error. The stop condition reads a saved vector, so the deck now saves done_v beside out.

## A 100 ns step bound stopped the lock run at slow
The osc bench's step bound was raised from 40 to 100 ns, which ran the bench at tt 22% faster with amplitude, frequency and THD within 0.3%. The crossing run slow_cold, which is the slow corner, then stopped in its lock_from_top variant (ctl started at 2.5 V) at 0.566 ms with "timestep too small", naming ibias. A copy of the deck that saved the comparator's nodes showed the comparator at rest (left 3.0 V, right 2.13 V, sq low), out at 2.51 V just after its positive peak with fast attack asserted, and ibias steady at 1.245 V. A second copy that saved every node, cut at 0.57 ms, stopped at the same time. Over its last 300 ns the fastest node was the output of the transconductor's n-side input loop, ctl_n (the gate of XM2N and XM3N, which copy the current forced into the degeneration), which fell from 2.76 to 2.42 V at a growing rate, while n rose through 2.29 V. The sine was still at about 0.72 V peak from the top of the gm range, so n had left the range where that loop is linear, and its output slewed faster than a 100 ns step could follow. The same run at the slow corner had completed with the 40 ns bound in every earlier sign-off run, so the bound went back to 40 ns, and the records outside CI were restarted with it.

## Robustness draw 20005 stopped at the fast-attack trip
`make robustness` on revision df19df6 ran 20 mismatch draws of seed 2 at tt, and draw 20005 stopped at 0.315 ms with "timestep too small", naming vref (doc/robustness.md). The other 20 runs completed. A copy of the draw's deck that saved every node stopped at the same time. Over its last 250 ns the integrator's fast-attack node attack rose from 0.11 to 1.16 V, the gate of the NAND pair XMNAND_N1 and XMNAND_P1, and fast_b began to fall (3.30 to 2.97 V), while out stood at 2.17 V on the first large peak of start-up. The step collapsed at this logic edge inside the integrator, as it did at the comparator's flip before. It is not mended: the edge needs a slower slope at attack, for example a small capacitor or a weaker pull-up on it, and that change to the integrator would have to be run again at every corner and in every sample. With the power-down start, draws 20001 to 20005 ran to their end (`signoff sim signoff/bianco_sine.toml osc --corner tt --samples 5 --seed 2 -j 2 --at code=22 --at ctl_start=0 --at en_at=10u --at tstop=0.6m` on revision 7981dc0, cut at 0.6 ms, before lock). None overshot (startup_overshoot_pct 0% in each), start-up took 0.39 to 0.41 ms, and draw 20005 passed 0.315 ms, because its start no longer trips fast attack. The NAND's edge itself was not changed and is not exercised by these runs, so the stop is avoided rather than mended.

## The trim ran at the corner's temperature
The trim command took the temperature and supply of each sign-off corner for its middle-code run and its three confirmation runs, so the slow corner was trimmed at -40 C and 3.0 V and the fast one at 125 C and 3.6 V, and the drift was then taken against those frequencies. The specification trims at 27 C. The trim runs now set 27 C, 3.3 V and vddd 1.2 V at every process corner, and only the four hold runs take the supply and temperature extremes. On the clean-clone run of a9eaa18 the slow corner trims at code 1 (0.33%, against code 2 before) and the fast one at code 35 (0.14%, against 32), and the drift is 2.43 to 2.83% against 2.48 to 4.00% before.

## The integrator bench's operating point fell back to a transient
The integrator block bench's transient part found its operating point only through ngspice's transient fallback, at every corner. Runs of its tt deck showed that the two open-loop copies, which measure the swing with 100 mV of error and 10 GOhm across the integrator, are the cause: with the swing-high copy left out, source stepping converged, and the failed stepping had pushed that copy's divider and degeneration resistors past the kit model's vmax. A .nodeset of both copies at their rails did not help. Their error now steps in at 10 us from zero, so the operating point has each copy balanced, and source stepping converges at tt, slow and fast (`signoff sim signoff/bianco_sine.toml integrator`, three corners, no fallback). The swing rows read 2.800, 2.802 and 2.755 V and 1.7, 1.9 and 0.11 mV as before, and the preset level moved by 2 mV, from the transient fallback's start state to the circuit's own.

## The trim command overloaded CI
Clean-clone runs of .ci/run took 2976 to 3986 s on 8 cores (doc/run_table.md), against the 30 minutes that CI aims at. The trim command started up to four ngspice runs at once (TRIM_JOBS) inside one sign-off worker, and signoff already runs one worker a core, so the load reached 21 on 8 cores and every run of the sign-off waited. It also ran eight 0.8 ms transients at each corner, and each started the oscillator again from en.

The trim command now runs its ngspice runs one at a time, four a corner (measure/trim.py). The middle code runs alone for 0.8 ms. One run then steps the trim pins from c - 1 to c and c + 1 with 10 ns edges, as a tester does, and one run at each of -40 and 125 C steps the supply (with en and the trim pins) from 3.0 to 3.6 V over 10 us. The first segment of each run ends at 0.8 ms, like a separate run. Each later segment waits 0.1 ms after a code step or 0.3 ms after a supply step, and then holds 24 cycles of its expected frequency. Every frequency is taken over the last 20 cycles before the next step, and the gm control's slope over the same cycles is printed beside it.

The first version waited 0.1 ms after both kinds of step. At 125 C and 3.6 V it read 97.518 kHz against 97.416 kHz in a separate 0.8 ms run (+0.10%). The frequency of each cycle showed why. A code step moves the frequency to within 0.03% of its later value within 15 us. A supply step moves the bias of the amplitude loop, and the frequency then overshoots by 0.05 to 0.14% and comes back over about 0.3 ms. The separate run was itself still rising at 0.8 ms (97.26 to 97.45 kHz over its last 30 cycles). The wait after a supply step is now 0.3 ms.

At tt (`signoff sim signoff/bianco_sine.toml trim --corner tt --samples 0 -j 1` on the files of revision 31016e7, extracted core), the stepped runs and separate runs of the same deck give these frequencies. The separate runs at 0.8 ms end while the loop still settles, so a separate run was also taken to the end time of the stepped window.

| Code and point | Stepped run | Separate run to 0.8 ms | Separate run to the same end time |
|---|---|---|---|
| 14, 27 C, 3.3 V | 99.8805 kHz | the same deck up to 0.8 ms, not run again | |
| 15, 27 C, 3.3 V | 98.7517 kHz | 98.7245 kHz (+0.028%) | |
| 16, 27 C, 3.3 V | 97.8603 kHz | 97.8128 kHz (+0.049%) | 97.8437 kHz at 1.485 ms (+0.017%) |
| 14, -40 C, 3.0 V | 101.061 kHz | the same deck up to 0.8 ms, not run again | |
| 14, -40 C, 3.6 V | 101.130 kHz | 101.101 kHz (+0.029%) | 101.120 kHz at 1.350 ms (+0.010%) |
| 14, 125 C, 3.0 V | 97.4072 kHz | the same deck up to 0.8 ms, not run again | |
| 14, 125 C, 3.6 V | 97.4722 kHz | 97.4159 kHz (+0.058%) | 97.4658 kHz at 1.350 ms (+0.007%) |

Against separate runs of the same length the stepped runs agree within 0.02%. Against the separate 0.8 ms runs of the old command they read up to 0.058% higher, which is the settling that those short runs still had. The trim at tt is unchanged: code 14, 0.119% (freq_trimmed), and a drift of 2.476% (2.48% in the clean-clone run of a9eaa18). The four runs took 222, 442, 377 and 381 s, 23.7 CPU minutes, on a machine shared with other runs. The old command ran eight separate 0.8 ms runs, which took 210 to 250 s each on the same machine, about 31 minutes.

## make osc-tt on a fresh clone
The README's first command stopped at once on a fresh clone: the target built only the model, and signoff found no build/schematic/core.spice. Had it run, `signoff sim ... osc --corner tt` would also have run the ten mismatch samples and the lock_from_top variant, about twelve 10-minute runs for one plot. `--at code=22` alone does not help, because the lock_from_top row brings its own ctl_start, en_at and tstop. The target now builds the drawn core, its schematic and merged extraction and the model, and sets every start setting of the osc bench to the deck's defaults (`--at code=22 --at ctl_start=0 --at en_at=10u --at tstop=` the deck's tstop), so that both variants become the one nominal run, with `--samples 0 -j 1`.

## Crossing run stopped at the comparator's second inverter
The osc bench's nominal variant was run to 0.8 ms at the sixteen crossings of benches/crossings.toml, two at a time (`signoff sim benches/crossings.toml osc --corner NAME --samples 0 -j 1 --at code=22 --at ctl_start=0 --at en_at=10u --at tstop=0.8m`, circuits of revision 95ac555). Fifteen runs completed. At ff_wcs_cold_3v6 (ff, wcs passives, -40 C, 3.6 V) the run stopped at 0.6523 ms with "timestep too small", naming xdut.xcmp.buf2.

A copy of the deck that saved the comparator's nodes stopped at the same time. out was rising through vmid, and the decision pair flipped over about 800 ns (right from 3.60 to 2.85 V). stage then rose from 0 to 1.33 V in 140 ns, at a rate that grew to 16 mV/ns, and buf1 began to fall (3.60 to 3.27 V) while the vdd current grew from 155 to 288 uA, which is buf1's crossing current with the strongest devices of the range. The steps stayed at 14 to 22 ns through all of this, and the next step failed at every size down to 5e-20 s, with buf2 still at 0 V. On the other edges of the same runs the truncation error test does follow the chain: in the run at ss_wcs_hot_3v6 the steps fall to 10 to 60 ps at each edge of buf1, buf2, cmp and sq, and 30% of all time points lie within 100 ns of an edge of buf2.

Two attempts in copies of the stopped deck did not mend it, and the comparator was left as it was.

- buf1 and buf2 current-starved at 1 uA each (NMOS units from ib, PMOS units from a new diode), with idle clamps on both. The copy stopped earlier, at 0.4137 ms, naming vref. At the edges before, buf2 now ramped at about 50 mV/ns, and buf3, still a plain inverter, drew up to 520 uA from vdd for tens of ns while its input passed its threshold.
- buf3 starved as well, with outp held high while ib is zero by a PMOS driven from an inverter on idle. The copy stopped at 0.3166 ms, naming vref, after stage rose at 20 to 30 mV/ns through one 31 ns step and buf1 fell at 53 mV/ns in steps of 2 to 7 ns.

The stop stays open. The crossing runs' figures at 0.8 ms are not settled values (the osc bench runs 1.6 ms), so they are not recorded as rows.

## The integrator bench's AC operating point fell back to a transient at slow
With the second comparison pair in place, the integrator bench stopped at slow with no crossover in its AC loop gain. Its first operating point converged by source stepping (ctl at 1.218 V), but the AC analysis's own operating point failed every stepping method and fell back to a transient, which left the trough pair's shifted input at 0.87 V and its tail at 1.35 V, far from the circuit's state. A copy of the deck showed that ngspice starts a second operating point from the first one's solution, and from there source stepping failed. The deck now resets the circuit before the AC analysis, and both operating points converge by source stepping at tt, slow and fast (`signoff sim signoff/bianco_sine.toml integrator --corner slow,fast` on revision b13abaf, then 3d7b903).

## The comparison tails took 0.4 ms to come up
In the same bench at tt, the two 6.25 nA tails of the comparison stage charged the capacitance of their 16 MOhm degeneration from 0 to 2.35 V in about 0.4 ms after ib came on, and until then the stage gave no current to vg, so the gain steps measured a ki of a few percent of the design value. At fast the transient stopped at 2.012 ms with "timestep too small" at node ib, which was not traced further. Each tail node is now pulled to vdd by a minimum PMOS gated by released, so that it falls to its level within about 20 us of the preset's release. The tails then settle by 60 us at tt, and the bench completes at tt, slow and fast (revision 3d7b903). The release adds a step of 79, 73 and 104 mV to ctl at tt, slow and fast (start_jump_mv, 55 to 60 mV before), which the integrator then walks back.

## The trough's hold capacitor started near ground
The first osc run at tt with peak-to-peak regulation missed the envelope ripple row (1.008% against 1%) with the amplitude still falling at 1.6 ms (408.6 mV, ctl slope -0.00015 V/ms), and fell to 170 mV at 0.9 ms after a 526 mV overshoot. A copy of the deck that saved the detector's nodes showed pkn at 0.39 V when en rose, from the operating point with no bias, and rising at 2 V/ms, the 25 nA pull-up on 12.5 pF, until it reached the troughs at about 0.9 ms. Until then the trough pair read a sine far above 400 mV and drove gm down. pkn is now held at vdd by a minimum PMOS while en is low, so that the trough follower pulls it down to the first troughs at once. The same run on revision 9fc7214 met every row but the start-up overshoot (403.5 mV, 0.051% of ripple, settled at 0.74 ms).

## Out's DC level still reached the amplitude through the followers' gains
The first peak_to_peak run at tt (revision 9fc7214) read 404.28 mV at 0 mV and 407.37 mV at -20 mV, a change of 3.09 mV, 15% of the shift, and was stopped before its +20 mV run. A DC run of the followers alone gave the cause: a follower whose bulk is fixed passes 1/n of its gate's step in weak inversion. The crest NMOS follower passed 0.83, the trough PMOS follower with its well on vdd 0.73, and the integrator's NMOS level shift a further 0.83, so the trough path had 0.61 of the crest path's gain. The trough follower and its replica now have their wells on their sources, which gives them a gain of one and the trough path 0.82 in all, and lowers pkn by about 0.4 V. The trough residual rose from 1.0 to 2.9 mV at tt (peak_detector bench, revision b93af6d), and the peak_to_peak bench reads -0.067, -0.485 and 0.378 mV at tt, slow and fast on the same revision.

## Stability bench operating point with the preset start
With the integrator of revision c4478eb, the stability bench's integrator branch found no operating point at slow: gmin and source stepping failed, and ngspice's transient fallback ended with the preset still asserted (preset at 2.1 V, because its 1 pF falls at only 0.1 V/us), which ties vg to ctl, so the AC sweep found no crossover. The same deck with eight 8 pF capacitors instead of two converged, although capacitors carry no DC current, so the deck sat on the edge of convergence and the capacitors only changed the order of the matrix.

Copies of the deck at slow (`op` alone, run by hand outside signoff) were changed one device at a time and each was run with four changes that carry no DC current (two or eight capacitors, 1 pF more on vg, 10 kOhm more on the ctl load). With the clamp XMclamp or the preset switch XMpvg taken out, gmin stepping converged in all four, and with the fast-attack switch taken out, source stepping did. Each of the three joins vg to another node of the OTA loop. A sweep that raised every source of the deck together showed where source stepping has to jump. At 53% of full scale vcm passes the vref detector's threshold, vlow falls, run rises and preset drops from 1.59 V to 0 within one 0.2% step, and XMpvg then lets go of vg, which had been held on drive, the OTA's own output.

XMpvg now presets vg from the preset tap instead of from drive. The preset holds drive on the same tap, so vg starts at the same level, but releasing the preset no longer opens a short from the OTA's output to its input. With that change source stepping converged in all six variants at slow (the four above and pk - rep of +-10 mV), gmin stepping still failed in each, and the stability bench gives every margin at tt, slow and fast without the fallback: integrator 90.7, 94.6 and 86.5 deg (`signoff sim signoff/bianco_sine.toml stability --corner tt,slow,fast --samples 0`, schematic).

## Power-down with the start from vss
With en low the IP drew 98 uA from vdd at tt, because the buffer kept its own reference so that out waited at its DC level, and 18 uA of it flowed into the load. The bias block now takes the buffer's current from the same switched reference as the other outputs, so en low stops every current and out falls to vss. The vdd current with en low is 3.4 nA at tt, 3.6 nA at slow and 49 nA at fast (osc bench, off_current_ua), and an operating point of the whole chip with en low puts every logic node of the comparator and the integrator at a rail, with the core's leakage the largest share (2.5 nA of 3.7 nA at tt, 44 of 54 nA at fast). The operating point with en low converges by gmin stepping at every corner.

A start from vss steps out by 1.8 V, which grew into a 790 mV first cycle when gm was on. The bias block therefore holds the transconductor's current for 11 to 35 us after en (ready), and the integrator takes ready as its en. The attempts below ran with a first form of the delay, a quarter unit charging 4 pF, which gave 24 us at every corner. The attempts on the start from there, each `signoff sim signoff/bianco_sine.toml osc` with `--samples 0` on the extracted core, outside CI:

| Attempt | Change | tt | slow | fast |
|---|---|---|---|---|
| 1 | the start settings of revision c4478eb (zero at 8/22 of vref, 75 nA boost, replica 0.19 V below rep), 0.4 ms runs | approached from below | no start by 0.4 ms: ctl 1.06 V after the release, below lock, and the sine decayed to nothing while the integrator rose | approached from below |
| 2 | zero at 9/22 of vref, 130 nA boost | not run | 0%, start-up 0.62 ms | 10.05%: 16, 38, 84, 189, 354 and 438 mV in successive cycles, the boost still on at 189 mV |
| 3 | replica 0.25 V below rep, so that the boost fades earlier | 0%, 0.46 ms | 0%, 0.58 ms | 3.6%, 0.14 ms |
| 4 | attempt 3 with the delay charged through 4 MOhm (below), 21, 35 and 11 us; revision c6e8740, en at 10 us | 0%, 0.46 ms | 0%, 0.58 ms | 1.19%, 0.10 ms |

Attempts 1 to 3 started en at 20 us. The charge of out at en reads as the first cycle of the record, 222 to 257 mV, under the settled amplitude at every corner. Attempt 3 on revision 863d61f with en at 10 us stopped at slow at 1.054 ms with "timestep too small" at the comparator's node xdut.xcmp.mirror, the comparator's flip of "Runs stopped at the comparator's flip" above, and the comparator was left as it is.

## Bias settling kicked by the start delay
With ib_gm cut by one PMOS switch, the bias bench's other outputs left their 1% band again when ready rose, so bias_settling read 24.0 us against 10 us. Saved nodes showed gm_on rising from 1.43 to 2.58 V while both switches were off. The switch to the dump turns off as soon as ready passes about 0.7 V, while the switch to ib_gm needs ready_b, which the long first inverter drives slowly, to fall below 0.7 V. The step reached the shared cascode gate line pc (2.097 to 2.129 V) and moved ib_buf by 2%. A dump into a diode like the transconductor's input, a sharp inverter for the ib_gm switch and smaller switches did not help by themselves. 0.5 pF on gm_on holds it while both switches are off, and the bench then gives 1.06, 1.02 and 0.90 us at tt, slow and fast (`signoff sim signoff/bianco_sine.toml bias --corner tt,slow,fast --samples 0`).

## Lock case's operating point with the start delay
The lock case (ctl_start=2.5, en_at=1n) starts with en low at its operating point, as before. With the start delay its integrator would preset again until ready, so the case sets the bias block's ramp high as well. The operating point then fell back to the transient at tt and slow, because ready was high while no bias current flowed, and nothing held the OTA's first stage, which en low holds off. An operating point with en already high and ctl held at the top failed at slow and fast (at fast the transient fallback stopped at its first point, at node xdut.pk). The case now also sets the OTA's first stage at vdd, where en low would hold it, and the operating point converges by gmin stepping at tt, slow and fast.

## Start delay's ramp lost the stability bench again
With the delay's ramp charged by a current source and 0.5 pF on gm_on, the stability bench fell back to the transient at slow in both branches, and at tt in nine of its eleven operating points, where the transconductor probes then gave no crossover. The same deck at slow converged by source stepping with only the 0.5 pF taken out, which carries no DC current, so the deck was again on the edge of convergence. A ramp charged by a saturated current source has no DC path of its own, and gmin stepping moves it across the threshold of ready, which switches ib_gm and starts the transconductor inside the stepping. The ramp is now charged from vdd through 4 MOhm of rhigh onto 8 pF. Every operating point of the stability bench at tt, slow and fast then converged by source stepping, and the bench gives buffer 64.5, 79.6 and 49.3 deg and integrator 90.7, 94.6 and 86.5 deg, with bias_settling at 1.04, 1.01 and 0.89 us (`signoff sim signoff/bianco_sine.toml stability bias --corner tt,slow,fast --samples 0` on revision c6e8740). The delay now follows rhigh's temperature coefficient: 21.3 us at tt, 34.7 us at slow and 11.4 us at fast.

## Crossing run stopped in the comparator's first inverter
The crossing ff_wcs_cold_3v6 of the osc bench (ff, wcs passives, -40 C, 3.6 V, vddd 1.32 V, nominal variant to 0.8 ms, circuits of revision 95ac555) stopped at 0.6523 ms with "timestep too small", naming xdut.xcmp.buf2. A copy of its deck that saved every node of the comparator and the level-down inverter, with the drain currents of the three inverters, stopped at the same time. The decision pair had flipped, and stage rose from 0 to 1.33 V in 140 ns at up to 16 mV/ns while the steps stayed at 14 to 22 ns. In the last accepted step (22.3 ns) stage went from 0.98 to 1.33 V and buf1 from 3.50 to 3.27 V, and the current of XMbuf1_n and XMbuf1_p grew from 53 to 129 uA, which is the whole rise of the vdd current (212 to 288 uA). No other node moved by more than its drift, and buf2 was still at 0 V with its PMOS at 0.1 nA. Newton then failed at every step down to 5e-20 s.

The same copy holds two earlier rising edges of stage (626.5 and 639.4 us) that reached almost the same state (stage 1.30 V, buf1 3.30 V, 280 uA) after a 20.8 ns step. There the next step was taken at 5 ns, the steps then fell below 1 ns, and buf1's crossing current (the smaller of its two drain currents) peaked at 198 uA. The stop is at the point where buf1, with minimum devices, switches from a few uA to about 200 uA of crossing current within one step of the slow stage edge. Why Newton failed at even the smallest step from that state was not found.

buf1 is now long and narrow (NMOS 0.5u/2u and PMOS 1u/2u instead of 1u/0.45u and 2u/0.4u). In the same copy of the deck its crossing current peaks at 18.9 uA over the whole run, stage still rises at up to 16 mV/ns, and the copy runs to 0.8 ms. Its edges take about 110 time points within 1 us, as the edges that passed did before. A first attempt with 1u/4u and 2u/4u also ran to 0.8 ms, but its gate slowed stage to 6 mV/ns, and the delay grew to 811 to 821 ns and the hysteresis at fast to 43.5 mV.

The comparator bench (`signoff sim signoff/bianco_sine.toml comparator --corner tt,slow,fast --samples 0`) gives, before and after:

| Figure | tt | slow | fast |
|---|---|---|---|
| Delay from a crossing to sq | 594 / 628 ns | 619 / 649 ns | 572 / 611 ns |
| Hysteresis | 37.8 / 38.1 mV | 34.7 / 35.0 mV | 41.0 / 41.4 mV |
| Kickback on vmid | 1.38 / 1.38 mV | 1.38 / 1.38 mV | 1.20 / 1.20 mV |
| Duty of sq (comparator_duty) | 49.96 / 49.97% | 50.01 / 50.01% | 49.87 / 49.91% |
| vdd current | 3.64 / 2.56 uA | 2.88 / 2.32 uA | 4.59 / 2.76 uA |

With ib at zero, the comparator and the level-down inverter draw 0.22 nA from vdd and 0.01 nA from vddd at ff and -40 C, before and after (operating point of the two blocks alone, with either input above the other).

The stopped crossing itself (`signoff sim` of the osc bench at ff_wcs_cold_3v6 with `--samples 0 --at code=22 --at ctl_start=0 --at en_at=10u --at tstop=0.8m`, from a configuration that adds that corner to signoff/bianco_sine.toml) now runs to 0.8 ms in 193 s. Its figures at 0.8 ms are not settled values and are not recorded.

The osc bench (`signoff sim signoff/bianco_sine.toml osc --corner tt --samples 0 -j 1 --at code=22 --at ctl_start=0 --at en_at=10u --at tstop=1.6m`, extracted core) gives at tt 404.1 mV, THD 0.35%, 91.72 kHz and 150.6 uA, against 404.1 mV, 0.35%, 91.72 kHz and 151.6 uA before. The supply current falls by the crossing current that buf1 no longer draws. The run took 451 s of CPU against 458 s before. The same command gives 408.0 mV, THD 0.39%, 77.38 kHz and 148.3 uA at slow, and 398.6 mV, 0.35%, 108.97 kHz and 153.7 uA at fast. The start-up overshoot row stays missed (35.2% at tt), which this change cannot move, because the comparator is outside the amplitude loop.

## Trough preset drew current through the trough follower
The trough detector first held pkn at vdd through a PMOS switch while its en was low. Once the start delay put en of the detector on ready, and en low let out fall to vss, that switch and the trough follower (gate on out at 0 V) formed a path from vdd to vss, limited only by the minimum switch. The preset is now a current of about 2 uA mirrored from the detector's own reference (pref) and switched by ready. With en low pref carries no current, so the path draws nothing, and between en and ready it lifts pkn above the trough while out charges. This was found in the netlist before any run.

## Stability bench without an operating point after the two start schemes met
The power-down start and the peak-to-peak comparison each converged alone, but together the stability bench's integrator branch fell back to the transient operating point at tt and fast, which left the preset asserted (2.32 V on preset) and gave no crossover. In copies of the tt deck run by hand with `op`, removing the trough pairs did not help, while removing the tail switches XMtail_up and XMtail_up_n let source stepping converge, and removing the clamp XMclamp let gmin stepping converge. The tail switches were gated by released, so every step of the supplies during source stepping that passed the preset's threshold tied both tails to vdd. They are now gated by en and hold the tails only while the integrator's en is low. The stability and integrator benches then converge without the fallback at tt, slow and fast (`signoff sim signoff/bianco_sine.toml integrator stability --corner tt,slow,fast --samples 0` on revision c2929f0).

## Start-up overshoot at fast after the two start schemes met
With the power-down start and the peak-to-peak comparison together, the osc bench gave 0% overshoot at tt and slow and 16.7% at fast (revision c2929f0, `--at tstop=1.3m`), against 1.2% for the power-down start alone. At fast the sine grows by about a factor of 2 a cycle once ready has turned the transconductor on, and ctl stood 15 to 30 mV higher at the preset's release than with the single pair, so the sine reached 455 mV before the proportional path pulled gm back. Four variants were run at fast, each to 0.6 or 1.3 ms:

| Variant | Overshoot at fast | Other effect |
|---|---|---|
| tails held at vdd until ready (revision c2929f0) | 16.7% | |
| tails held at vdd until ib flows | 19.6% | |
| tails charged by 100 nA while the preset is asserted, no hold at vdd | 23.9% | stability bench fell back at fast |
| no tail hold | 2.4% | tt and slow locked only by about 0.8 ms, envelope ripple 0.78% at 1.3 ms |
| tails held until ready, zero preset at 8/22 of vref instead of 9/22 | 0% | 0% at tt and slow, settled within 5% by 0.53, 0.67 and 0.27 ms |

The last one is kept. The preset state of zero sits 0.1 V lower, so the integrator's own level lies further below lock, which takes up the faster start of the integrating path with precharged tails. The tails must be charged at the release, because without them the lock case at slow was not locked within 1.3 ms.

## Lock from the top not locked with the trough detector
The lock case (ctl started at 2.5 V) on the peak-to-peak loop gave an envelope ripple of 289% at slow and 17% at tt at 1.3 ms (revision c2929f0). Fast attack bled pk three times faster while it ran, but pkn had no such bleed, so after the clipping sine pkn held its deep trough for about a millisecond, the detector read a large swing, and the loop cut gm until the sine died out and regrew. pkn is now bled upward by three times its droop while fast is high, and its replica is raised by the same factor, as on the crest side. With the tails held until ready (revision fa69a78, `--at ctl_start=2.5 --at en_at=1n --at tstop=1.3m`), the lock case then settles within 5% by 0.82 and 0.39 ms at slow and fast. At tt that run stopped at 1.167 ms with "timestep too small" at node ibias, while the same case with the 100 nA tail charge completed at tt (0.84 ms).

## Crossing runs ended by the bench's time limit
`make crossings JOBS=16` on the circuits of revision 1017273 started all sixteen crossings at once on 8 cores. Each ngspice run then had about a third of a core, and signoff ended the osc runs that passed the bench's 30-minute limit, so the record was stopped and not written. Of the runs that finished, the nominal run at ss_wcs_cold_3v0 met every osc row, and the lock_from_top run at ff_bcs_cold_3v6 (ff, bcs passives, -40 C, 3.6 V) stopped at 0.194 ms with "timestep too small" at node vref. That stop has not been traced, and the crossings stay open in signoff/pending. Run `make crossings` with JOBS no larger than the number of cores.

## Looser step control stopped runs at logic edges
The osc bench spends most of its CPU on the truncation error test at trtol=0.3. At tt the nominal 1.3 ms run took 551 s with trtol=0.3 and 507 s with trtol=1 on the Sparse 1.3 solver, and 468, 411 and 215 s with trtol at 0.3, 1 and its default of 7 on KLU (about eight runs at a time on 8 cores, circuits of revision 5124f42), so the default would have brought CI well inside 30 minutes. It does not hold. `make crossings` and `make robustness` with the default stopped five runs with "timestep too small" in their first minutes:

| Run | Stop | Saved nodes at the stop |
|---|---|---|
| lock case (ctl_start=2.5, en_at=1n) at ss_wcs_cold_3v0, the slow corner, and at ss_bcs_cold_3v6 | 1.36 and 2.22 us, node vref | the buffer's power-down inverter in the core switched inside one 29 ns step (release from 0 to 2.84 V, hold from 2.29 to 0.85 V) as ib_buf came up |
| nominal at ss_wcs_cold_3v6 | 0.816 ms, node xdut.xcmp.mirror | stage rose at 11 mV/ns through buf1's threshold, and buf1 fell from 3.60 to 3.18 V in the last 40 ns step, with buf2, cmp and sq still to switch |
| lock case at ss_bcs_cold_3v0 | 0.875 ms, node xdut.xcmp.mirror | not saved, the same comparator edge |
| draw 20001 of seed 2 at tt | 0.447 ms, node xdut.xcmp.buf1 | not saved, the same comparator edge |

Every stop failed at steps down to 5e-20 s, so the state accepted just before was already wrong, because the large step that jumped the edge had passed the truncation error test. The stopped crossings, the slow corner's lock case and the first two draws of seed 2 then ran with other option sets:

| Option set | Result |
|---|---|
| trtol=3 | stopped at tt itself (0.995 ms, node t0), in draw 20001 (0.185 ms, vref), at ss_wcs_cold_3v6 (1.191 ms, xcmp.stage) and in two lock cases (8.1 us, vref, and 0.351 ms, t0) |
| method=gear, trtol 7 | stopped at ss_wcs_cold_3v6 (1.049 ms, ib_cmp) and in two lock cases (0.313 ms, xcmp.stage, and 0.459 ms, xcmp.left) |
| method=gear, reltol=1e-4 | ss_wcs_cold_3v6 completed, in 488 s, no faster than trtol=0.3 |
| itl4=40, trtol 7 | the slow corner's lock case stopped at 1.36 us as before |
| KLU, trtol 7 | the integrator bench stopped at 2.008 ms at node ib, where fast attack trips: cmp_out fell from 3.13 to 2.70 V in one 1 us step and attack began to rise; with Sparse 1.3 and trtol 7 the same deck completes |
| KLU, trtol=0.3 | 468 s at tt against 551 s, not run at the crossings |

The option set keeps trtol=0.3 and Sparse 1.3. Every logic edge of the chip that switches inside one step can stop a run at loose step control, and one of them, the buffer's power-down inverter, lies in the drawn core. Drawing the value-only resistor chains and tapped dividers of the bias block, the integrator and the peak detector as single devices (148 fewer kit resistors) saved about a tenth of each osc run (215 against 240 s at tt with trtol 7 and KLU, the figures the same to 0.1 mV), but it moved a stop into CI's mismatch samples, and the chains went back ("Mismatch sample stopped at the comparator's output chain" below).

## Stability bench operating point left the start ramp low
`make crossings` on revision d638ff8 gave no integrator margin at ff_wcs_hot_3v0 (ff, wcs passives, 125 C, 3.0 V) and 144.8 degrees at ss_wcs_cold_3v0, the slow corner, against 89 to 94 degrees elsewhere. In both the integrator branch's operating point failed gmin and source stepping and came from ngspice's transient fallback, which runs 10 us by default. Its solution, saved and compared with a converged one, had each bias block's start ramp (4 MOhm on 8 pF, 32 us) at 1.28 V instead of vdd, so ready was low, the integrator's preset was still discharging (2.12 V) and the comparison tails sat at 0.92 V instead of 2.12 V. The bench's sources hold en high, so the circuit itself reaches ramp at vdd, the preset released and the tails up. Which netlist stepping converged was chance: restoring either the bias block's two ramp segments, the preset divider's units or the degeneration segments made ff_wcs_hot_3v0 converge, and a node set of the two ramps at vdd made two other crossings fall back instead. The bench now lets the fallback run 100 ms (`optran 1 1 1 10u 100m 0` before its first operating point), long enough for the ramp, the preset and the integrator's 1 GOhm DC closure on 16 pF to settle. With it the stability bench at all sixteen crossings gives buffer margins of 48.9 to 80.2 degrees, integrator margins of 85.7 to 94.0 degrees, and the fallback is used at ff_wcs_hot_3v0 (89.2 degrees) and ss_wcs_cold_3v0 (93.4 degrees) only (`signoff sim benches/crossings.toml stability --corner` all sixteen `--samples 0`). transconductor_cm_stability stays at 44.8 and 44.3 degrees at ff_wcs_cold_3v0 and ff_wcs_cold_3v6, as in the crossing record. On the circuits of revision d3cc229, whose resistor chains are units again, the same runs give 48.9 to 80.2 degrees for the buffer and 86.1 to 95.2 degrees for the integrator at the sixteen crossings, with the fallback at ss_bcs_hot_3v0 alone, and the three sign-off corners converge without it.

## Mismatch sample stopped at the comparator's output chain
The clean-clone .ci/run of revision 29a0c43 (resistor chains of the bias block, integrator and peak detector as single devices, trtol=0.3) failed: mismatch sample 5 at tt stopped at 1.0565 ms with "timestep too small" at node t0, so amplitude_mismatch had 9 of its 10 samples. The same draw had completed on the circuits before the chains were merged, so the merge only moved the stop. A copy of the deck that saved the comparator's nodes stopped at the same time. stage rose at 12.5 mV/ns through buf1's threshold while the steps were 15 to 19 ns long, buf1 had fallen from 3.30 to 3.05 V, and buf2, cmp, sq and the counter's gate were still to switch. This is the edge of "Crossing run stopped in the comparator's first inverter" one stage later: each plain inverter switches in about 1 ns, so once one starts, the rest of the chain follows inside one step.

Each of the three output inverters now has 1 MOhm of rhigh in its NMOS and in its PMOS source, and buf1 and buf2 carry 0.1 pF of MIM, outp 50 fF. Each stage then slews at about 2.5 uA, 0.3 to 0.45 us an edge, and its crossing current stays under 2 uA. The delay from a crossing to sq grows from 0.5 to 0.6 us to 1.0 to 1.6 us. The level-down inverter switches near 0.6 V of outp's slow edge, so sq falls about 0.3 us earlier after a crossing than it rises, and the duty cycle is 46.8% at slow and 48.5% at fast (comparator bench). The osc bench at tt with its first five samples (`signoff sim signoff/bianco_sine.toml osc --corner tt --samples 5`) then completed every run, sample 5 included (400.1 to 406.4 mV, THD 0.308% nominal against 0.319% before).

A faster buf3 (330 kOhm), tried to bring the duty cycle back to 50%, stopped the comparator bench at slow at 46.2 us at node xcomparator.mirror with 1 ns steps, as sq fell through the clock input of the bench's sg13g2_dfrbp_1.

With 1 MOhm in all three stages the counter bench at tt then failed (`signoff sim signoff/bianco_sine.toml counter --corner tt --samples 0`, revision dc61118). At 1.1717 ms, as done rose, ngspice cut a step back behind the time that Icarus had already reached ("XSPICE time is behind vtime", "time reversal in Icarus Shim VPI"), and the run ended without convergence. The slower edges put the 64th rising edge of sq, which ends the count, about 0.5 us later, where the analog steps around done were still being rejected. The partial `make crossings` and `make robustness` runs of that revision had stopped no run when they were ended.

None of these changes met every run of CI, so the resistor chains, the comparator and the rest of the bias block, integrator and peak detector are back as on the revisions whose clean-clone runs were green (d3cc229). The stop of sample 5, and the lock case at ff_bcs_cold_3v6 that stopped at 0.194 ms on the landed circuits ("Crossing runs ended by the bench's time limit" above), show that the comparator's output chain and the start-up edges remain the places where ngspice can fail. A next attempt should slow the comparator's edges and check the counter bench's d_cosim steps at done together.

## Counter window opened at an edge that sq never made
With start held high while rst_n was released and sq high at the release, the counter read 6390 and 6365 tclk cycles for 6400 at 100 kHz (functional bench, releases 0.05 and 0.30 periods after a rising edge of sq), and done rose after 63 periods. The synchronizer of sq reset to zero, so its first two samples of a high sq looked like a rising edge; start, seen high at the first tclk edge after the release, had armed the counter, and the window opened there. The error grows to one whole period, 1.56%, for a release just after a real edge. The earlier cases pulsed start long after reset or released rst_n with start low, so none reached it. The synchronizer now resets high: a high sq shows no edge, and a low one waits for its next rise. The functional bench releases rst_n with start high at four phases, two with sq high and two with sq low, and all read 6400.

## Trim command passed its time limit on a slower machine
The clean-clone .ci/run of revision b8362bc, whose circuits are those of the landed d3cc229, failed after 7521 s on an 8-core machine whose osc runs took 1111 to 1691 s each against 458 to 551 s in the earlier clean-clone runs. The trim command passed its 60-minute limit at all three corners during its -40 C hold run: at tt its middle code took 14.7 minutes and its confirmation 28.5, and two 1.35 ms hold runs were still to come. No run stopped, and the figures printed before the limit (code 14 at 99.905 kHz at tt) are those of the earlier runs. The confirmation needs the code computed from the middle code, and the hold runs need the code that the confirmation keeps; the two hold runs also follow each other, so that the worker uses one core. On a machine this slow the chain would need an estimated 95 minutes. Not mended: the chain, like the rest of CI, needs faster runs (ci_time in signoff/pending).

## Whole-chip runs too slow for CI on a slower machine
The clean-clone run of b8362bc above, and CI's own run of the revision after it, which CI ended at its 7200 s, showed that on a slower machine the sign-off needs fewer simulated milliseconds or cheaper ones. These runs found where the time goes.

- A 0.2 ms run of the osc deck at tt (circuits of d3cc229, extracted core, trtol=0.3, 40 ns bound) spent 65% of its time loading the devices (248 PSP transistors and 369 kit resistors, each an r3_cmc with internal nodes), 19% factoring and the rest in solving and the truncation test, at 3.1 Newton iterations a time point. With every kit resistor replaced by a plain one, a diagnostic copy that is not the design, the run took 30% less.
- In the settled cycles of the clean-clone run's osc record at tt, 231 of 404 time points a cycle sat on the 40 ns bound and about 170 at the comparator's two edges a cycle, with steps down to 11 ps at each.
- Eight such runs at once on the 8-core machine each took 1.83 times as long as one alone, and four 1.36 times (the osc deck's first 0.06 ms).

Options tried on 0.5 ms runs of the osc deck at tt, five at a time (time, Newton iterations, time points a settled cycle, each against 424 s, 74349 and 404 with the sign-off's set):

| Option | Time | Iterations | Points a cycle | Result |
|---|---|---|---|---|
| 100 ns bound | 362 s | 61155 | 270 | kept |
| trtol=1 and a 100 ns bound | 319 s | 53171 | 206 | at tt, samples 2 and 5 stopped at 31 us with "timestep too small" at node vref, where the bias block's ready_b fell through the second ready inverter's threshold (2.71 to 2.21 V over the last steps of 100 ns) and ready began to rise into its many gates, and sample 9 stopped at 0.48 ms at node xdut.xcmp.buf2; the trim's middle code stopped at the same ready edge; both runs at slow and the counter bench at tt completed |
| the comparator's output inverters with 1 MOhm sources (revision dc61118), 40 ns | 406 s | 68040 | 358 | not taken: the small steps at the edges fell from 137 to 81 a cycle, and the level-down inverter and the bench's gate still switch sharply |
| the same with a 100 ns bound | 378 s | 56743 | 242 | not taken |
| KLU (0.2 ms run) | 1% less | | | not taken |

The whole-chip decks (osc, osc_shift and counter, and through the osc deck the trim and model benches) now bound the step at 100 ns and keep trtol=0.3.

With that bound the trim's hold run at tt, -40 C and 3.0 V (code 14) stopped at 10.594 us with "timestep too small" at node vref, 0.58 us after en. A copy that saved every node, and the same copy with the 40 ns bound, ran the same steps to 10.45 us. There the bias block's cascode sources (pdb, pdc, pdg, pdp, pdi, the sources of XMPCB and its sisters) were charging from about 0 V at up to 10 V/us with a growing slope, as pg and pc fell after en, and the outputs ib_cmp, ib_int and ib_pk stood up to 34 mV below ground. The 100 ns run took one step of 51 ns there, where the other was held at 40 ns, and Newton found no next point after it; with 40 ns the sources overshot to 2.80 V and settled at 2.62 V by 10.7 us. Those sources floated while en was low and leaked to ground, so every enable swung them by 2.8 V within 0.3 us. Six minimum PMOS now hold them, and the reference's pdr, at vdd while en is low. They draw nothing then, because pg and pc are at vdd, and at enable the sources move only by the mirrors' 0.3 V. The trapezoidal rule's phase error at step h is (w h)^2/12, 0.033% at 100 kHz and 100 ns, and these runs read the frequency 0.03 to 0.05% lower than with 40 ns: the osc bench at slow 77.346 kHz against 77.366 kHz, and the trim's code 14 at tt 99.854 against 99.905 kHz and code 1 at slow 100.325 against 100.379 kHz (the clean-clone runs of da7f96d against those of b8362bc). The lock case at slow, which a 100 ns bound had stopped at 0.566 ms on an earlier revision ("A 100 ns step bound stopped the lock run at slow"), completed with it.

The trim bench's runs follow one another at each corner, so they set CI's longest chain. The middle code and the search now share one ngspice run, which the bench drives command by command through ngspice's pipe: it stops the run at 0.6 ms, computes the code from the middle code's frequency, steps the trim pins to it with PWL edges of 10 ns, and after its window to the neighbour on the far side of 100 kHz. Since the frequency falls as the code rises, the closer of those two is the closest of c - 1, c and c + 1, so the search reads one code fewer. The hold runs start their first window at 0.7 ms instead of 0.8 ms. A corner's chain falls from 4.99 to 3.79 ms. The middle code at slow read 70.174 kHz at 0.6 ms against 70.175 kHz at 0.8 ms. A start of 0.6 ms was tried for the hold runs and is too short: at -40 C, 3.0 V and slow the sine was still at 130 mV at 0.41 ms and reached 355 mV at 0.45 ms, so the 20 cycles before 0.6 ms held start-up cycles and read 101.404 kHz against 101.46 kHz in the cycles after them; before 0.7 ms they do not.

signoff runs six benches at once instead of eight (SIGNOFF_JOBS in the Makefile), so that each trim run finishes sooner while the total grows by about a seventh.

Before the clean-clone run, the first 80 us of every whole-chip start-up that CI makes (the osc bench's variants with ten samples at each corner, the trim's search and hold conditions and the counter bench at each corner) ran with the 100 ns bound: with the cascode sources floating, the hold at tt, -40 C and 3.0 V stopped as above and the rest passed; with them held, all passed. The clean-clone .ci/run of revision da7f96d on the same slower 8-core machine then ran every whole-chip run to its end but one. The trim bench finished at 51.8, 56.8 and 59.3 minutes at slow, tt and fast, under its 60-minute limit but not within half of it (search 19 to 21 minutes, each hold run 14 to 20), with the same codes as before (14, 1 and 35), freq_trimmed 0.146, 0.325 and 0.090% and drift 2.47, 2.48 and 2.58%. The osc runs took 844 to 1313 s each. The peak-to-peak command's three runs took about 50 minutes. The spec check took 7438 s, so the whole run passed CI's 7200 s. At fast the counter bench ended at 1.0422 ms, as done rose, with "XSPICE time is behind vtime" and "time reversal in Icarus Shim VPI": d_cosim's default output delay of 1 ns made it cut the accepted step back to done's time, and the step after that fell behind the time that Icarus had reached, as on revision dc61118. d_cosim now delays its outputs by 1 us, so that no step is cut; the counter reads the count when done is seen. The counter bench at fast then ran to done (`signoff sim signoff/bianco_sine.toml counter --corner fast --samples 0` on the files of da7f96d with that delay): count 6401, 99.984 kHz against 99.989 kHz from out, 0.0042%. The whole run took 8678 s with the planted faults (1204 s) after the spec check.

## Whole-chip runs at looser step control after the start
The runs above left the whole-chip decks at trtol=0.3 throughout, and after the 100 ns bound about 230 of the time points of a settled cycle still fell at the comparator's two edges. Runs of the osc deck at tt to 80 us or 150 us (circuits of d192a0d, variants of the deck or the cells in a copy, one ngspice run a core) counted the time points over 20 us of the sine, two cycles:

| Variant | Time points in 60 to 80 us | Result |
|---|---|---|
| as signed off | 463 | |
| comparator and level-down inverter left out (diagnostic, not the design) | 201 | the sine alone sits on the 100 ns bound |
| the bench's counter gate left out, 3 fF in its place | 461 | the gate costs nothing |
| the level-down inverter left out | 435 | |
| the comparator's output inverters with 1 MOhm sources (as dc61118) | 427 | |
| the same, and the level-down inverter with 1 MOhm sources | 409 | |
| chgtol=1e-13 | 325 | not taken, as loose as a higher trtol at every small node |
| reltol=2e-3 | 398 | not taken |
| trtol=1 throughout | 367 | |
| trtol=3 throughout | 224 | stopped runs before ("Looser step control stopped runs at logic edges") |
| 1 MOhm output inverters and trtol=1 throughout | stopped at 31.2 us | "timestep too small" at node vref, the bias block's ready edge, as in the table above |

In the steps of an edge, 50 to 80 of the time points fell within the 2 ns in which buf2, outp and sq switch, at steps of 10 to 40 ps, so the truncation error test, not the bound, set the cost. Every run that stopped at looser step control stopped at a logic edge: at the start (en, the bias block's ready, the integrator's preset release) or in the comparator's output chain, whose plain inverters drew tens to hundreds of uA of crossing current as they switched inside one step. The decks now hold trtol=0.3 until 60 us after en, past every edge of the start, and then take trtol=3 (ngspice's `stop when`, `option trtol` and `resume`, with the switch time and value given by `.csparam` lines of each deck; the trim's search sends the same commands through the pipe). The comparator's three output inverters have 1 MOhm in each source again, as in dc61118, so that after the start every edge of the chain slews at about 2.5 uA and its crossing current stays under 2 uA: outp's edges take 198 to 471 ns and sq's 6 to 32 ns in the comparator bench at the three corners. With the switch at 50 us, 150 us runs counted 234 to 238 time points in each 20 us from 100 to 140 us with the plain output inverters and 263 to 265 with the 1 MOhm ones, against 547 to 554 at trtol=0.3 throughout. The plain inverters were not kept, because they are the chain in which earlier runs at trtol=3 stopped. The counter deck switches to trtol=1, because ngspice holds trtol at 1 at most beside XSPICE devices and says so in its log. At each switch ngspice prints "Too many iterations without convergence" where the first run pauses and "pause requested" at the later pauses; the trim search's logs had shown the first since a021a68, the run goes on from the time point at which it paused, and a small RC deck prints "pause requested" at the same kind of first pause. A run that stops before loose_at is carried on by the deck's resume, but signoff reads the stop in its log and takes no value from it, as in the crossing runs below.

Before the commit, these runs used the two changes on the circuits of d192a0d, eight to nine ngspice runs at a time on the slower 8-core machine (`signoff sim signoff/bianco_sine.toml` with `-j` and `--samples` as given; the counter deck then asked for trtol=3, and ngspice ran it at 1 as its log says):

| Run | Result |
|---|---|
| osc at tt, slow and fast, nominal and lock_from_top (`--samples 0`) | all six completed in 8 to 12 minutes each, against 844 to 1313 s with six at once in the clean-clone run of da7f96d; 17331, 15338 and 19052 time points in the nominal runs against 33921, 27173 and 38251, and 128, 118 and 139 a settled cycle (1.0 to 1.3 ms) against 262, 238 and 293; amplitude 403.72, 407.29 and 397.35 mV against 403.6, 407.4 and 397.5, THD 0.283, 0.343 and 0.306% against 0.308, 0.358 and 0.329, 91.669, 77.347 and 108.891 kHz against 77.346 kHz at slow |
| osc at tt with ten samples (`--samples 10`) | all twelve completed; amplitude_mismatch 399.72 to 408.08 mV, the same draws as before within 0.2 mV; lock_control_slope_mismatch at most 1.5e-4 V/ms; out_dc_level_mismatch 1.785 to 1.814 V; sample 9, which stopped at trtol=1, completed |
| trim at slow | code 1 at 100.329 kHz against 100.325, drift 2.485% against 2.484%; search 10 minutes and hold runs about 9 and 11 minutes, against 19, 14 and 19 |
| counter at tt | count 7606 against 7607, 0.0039% |
| comparator at tt, slow and fast | duty cycle 46.78 to 48.54%, delay from a crossing to an edge of sq 0.79 to 1.57 us, outp edges 198 to 471 ns, sq edges 6 to 32 ns |

The THD reads about 0.02% lower with the slower output edges, whose kickback into out and vmid is smaller.

The clean-clone .ci/run of revision d18b0f9 on the same slower 8-core machine (HOME empty, nothing else running) then exited 0 after 4627 s, against 8678 s for da7f96d: pytest 171 passed, the drawn core's build and rule measures passed, the spec check took 3711 s (52 of 57 items passed, every failing item on the pending list), the planted faults 860 s (3 of 3 caught), and the drawn core's configuration passed. Every whole-chip run completed, and each bench's longest sign-off run stayed within half of its time-out (osc 11.9 of 30 minutes, trim 27.6 of 60, counter 12.6 of 30, peak_to_peak 22.9 of 60, model 8.3 of 30). Its figures are those of the runs above, and the trim kept codes 14, 1 and 35 (freq_trimmed 0.143, 0.329 and 0.093%, drift 2.47, 2.49 and 2.58%). signoff noted that one operating point of the osc bench converged only by ngspice's transient fallback: mismatch sample 5's, with en low, where dynamic and true gmin stepping and source stepping failed after the output inverters gained their sources; before, dynamic gmin stepping had converged it. The fallback converged, and the sample's figures are those of the earlier runs of the same draw (405.7 mV). An operating point of that deck alone (en low) fails the same way; in copies of its netlist with one stage's two source resistors replaced by 1 Ohm, dynamic gmin stepping converges again when they are buf1's, and still fails, with source stepping then converging, when they are buf2's or buf3's. Not mended: the fallback converges to the en-low state, buf1's resistors are the stage that the looser step control needs most, and the node at which gmin stepping stops was not found.

## Lock case stopped at the four cold crossings of fast transistors
`make crossings` on revision 8ce0242 (four crossings at a time beside four robustness runs on the slower 8-core machine) stopped the lock_from_top case, started with ctl at 2.5 V and en at 1 ns, at each of the four crossings with ff transistors at -40 C. Every stop names node vref, as nearly every stop here does. Copies of two of the decks with every node saved stopped at the same times.
- ff_wcs_cold_3v6 stopped at 0.150 us, while the option set's trtol=0.3 still held. en, ready and the bias block's ramp were high from the start, and the mirror gates pg and pc were falling from vdd, 0.5 V over the last 110 ns, as the reference current came up. The steps had grown from 10 to 43 ns, and Newton found no point after the last of them. The same copy with the comparator's plain output inverters stopped at the same time point, so neither the comparator change nor the looser trtol causes this stop.
- ff_wcs_cold_3v0 stopped at 0.2319 ms, after the switch to trtol=3, on 100 ns steps, as the integrator's fast-attack comparator tripped: cmp_out fell from 2.74 to 2.30 V and attack rose from 0 to 0.23 V into the NAND over the last three steps. A copy that kept trtol=0.3 throughout stopped at 0.134 ms. The same deck with the plain output inverters stopped at 25.6 us, still at trtol=0.3.
- ff_bcs_cold_3v0 stopped at 0.152 us and ff_bcs_cold_3v6 at 23.6 us, both at trtol=0.3. With the plain output inverters they stopped at 0.152 us and 18.1 us.

Every other run of the sixteen crossings completed, the nominal runs at these four crossings among them. The lock case at these corners is not one of CI's. Not mended: the stop at ff_wcs_cold_3v6 is at the bias block's enable edge, and the one at ff_wcs_cold_3v0 at the fast attack's plain logic. The fast attack trips only on a clipping sine, as in this start from the top. The nodes of the two ff_bcs_cold stops were not saved.
