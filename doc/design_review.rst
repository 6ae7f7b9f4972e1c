Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan. They worked concrete cases through it and reported faults that they could show. A second reading of the plan later added the cases C1 to C3, the review of the first transistor release added R10 to R18, and the review of release 0.3 added R19 to R28, all kept here. The table keeps each finding, what was done about it, and the run that covers it. Results of the runs outside CI are in the review runs record (doc/review_runs.md), which its generator rewrites.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - The peak follower conducts only in a pulse about 8 times its mean current, so a replica at the same density leaves 60 to 100 mV of extra gate drive and the amplitude settles at 460 to 500 mV.
     - serious
     - Replica at 8 times the follower's sink current, both in weak inversion. While fast attack raises the bleed, the replica current is raised by the same factor.
     - amplitude and amplitude_mismatch rows; peak detector bench at -40, 27 and 125 C (review runs)
   * - R2
     - Each buffer input pair sees the whole swing against vmid, and a plain pair steers fully at 0.28 V, so the buffer loses its loop for half of each cycle.
     - serious
     - Both pairs degenerated with split tails and 120 kOhm of rppd; vmid from an rppd divider off vref at R1's ratio.
     - buffer DC transfer bench over +-0.6 V at the slow corner (review runs); thd row
   * - R3
     - The buffer's closed-loop pole and the capacitance at z pull f0 down, so the slow corner can run out of trim codes and the drift grows.
     - serious
     - fb above 10 MHz at tt and 7 MHz slow, under 0.3 pF at z. R2's span is fixed by the specification, so its fixed part was not lowered.
     - stability bench prints fb_mhz; freq_trimmed row at the slow corner
   * - R4
     - A high gm preset grows the oscillation to the clipping level within microseconds, and the integrator needs 1.5 ms or more to walk gm back. A preset below the oscillation point, or vref arriving after en, winds the integrator up.
     - serious
     - Preset at 0.55 vref, about 1.1 times the condition of oscillation at every corner; fast attack while pk exceeds rep by 50 mV; the preset holds while vref is absent.
     - startup, function and amplitude rows at every corner; start-up run with vref arriving 100 us after en (review runs)
   * - R5
     - A pair linear to 0.5% at 179 mV cannot be steered over 0.7 to 2.5 times 25 uS by its tail current without losing linearity or headroom.
     - serious
     - Fixed-bias V-I stage with rppd degeneration, gm steered by weak-inversion PMOS pairs at the fold. Current THD at the lowest gm setting is still 0.66 to 0.96% (signoff/pending).
     - transconductor bench: current THD at 179 mV at the lowest, nominal and highest gm (review runs); thd row
   * - R6
     - The CI estimate left out the run counts of mismatch samples, trim searches and planted faults.
     - serious
     - Run-count table in the plan; circuit faults aim at short benches; the trim bench runs its neighbour and drift points in parallel.
     - CI wall time printed by .ci/run
   * - R7
     - An integrator gain of 10 uS/V needs 4.5 V of output to cover the gm range.
     - minor
     - The steering gives 20 to 27 uS/V, and the integrator swings 0.5 to 2.5 V.
     - integrator_stability and startup rows
   * - R8
     - vmid had no stated DC source.
     - minor
     - rppd divider from vref with R1's ratio, filtered by 5 pF.
     - buffer DC transfer bench
   * - R9
     - The amplitude budget added random terms linearly and left out the buffer gain term.
     - minor
     - Systematic terms added, random terms root-sum-square.
     - amplitude_mismatch row
   * - C1
     - The buffer was sized without the DC current of a grounded 100 kOhm load, which draws 18 uA DC and 22 uA at the positive peak.
     - serious
     - Every bench returns 10 pF and 100 kOhm to vss, DC-coupled. The buffer's output stage sources 32 uA at 2.24 V at the slow corner.
     - osc bench load; buffer DC transfer bench at the slow corner with the real load
   * - C2
     - Fast attack keeps cutting gm while the hold capacitor bleeds slowly, so the oscillation collapses and regrows.
     - serious
     - The hold capacitor bleeds three times faster while fast is high, with the replica raised alike so that the detector stays calibrated. Fast attack trips about 100 mV above the balance, so a normal start-up overshoot does not fire it, and discharges at eight times the PI slew. A clamp holds ctl just above the top of the gm range.
     - startup and function rows; lock_from_top and lock_from_top_slope rows at every corner
   * - C3
     - Rows of the extracted layout have no extracted run, and nothing gates DRC or LVS.
     - serious
     - Not built yet: the drawn core, its configuration of kind analog, and the thd and drift rows on its extracted netlist are listed in signoff/pending.
     - signoff/pending
   * - R10
     - Under mismatch the loop's balance moves by 35 to 40 mV, so the amplitude reaches 438 to 460 mV and fast attack fires in a sawtooth.
     - serious
     - The stray current at vg came from gmin (1e-10) on the integrator capacitors' top plates, the OTA's gate and the preset PMOS in these runs (doc/failures.md). The top plates now sit on zero, the preset PMOS is gone, and the comparison runs at 12.5 nA with 8 MOhm of degeneration a side (75 nS) into 64 pF. The option set's gmin is back at ngspice's default of 1e-12.
     - integrator_balance, integrator_offset_mismatch and attack_margin rows on the integrator's own bench; amplitude_mismatch and lock_control_slope_mismatch rows
   * - R11
     - The amplitude follows out's DC level, whose random spread is near the whole random budget.
     - serious
     - Each term is measured on its own bench under mismatch (doc/amplitude_loop.md). The loop now regulates peak to peak: a PMOS trough follower with its own replica on a 14/22 tap of vref, and a second input pair in the comparison, so that the current into vg follows (pk - pkn) - (rep - repn). The buffer's and transconductor's offsets then move only out's DC level.
     - peak_to_peak_regulation row (peak_to_peak bench, out's level at the detector moved by -20 and +20 mV); out_dc_level and out_dc_level_mismatch rows; buffer_offset_mismatch, gm_offset_mismatch, peak_residual_mismatch and integrator_offset_mismatch rows
   * - R12
     - The lock rows cannot see an oscillator that is not locked.
     - serious
     - The osc bench prints the gm control's mean level and slope over the last 20 cycles.
     - lock_control_level, lock_control_slope and lock_control_slope_mismatch rows
   * - R13
     - Started at the highest gm, the integrator needs about 9 ms to walk gm back.
     - serious
     - Clamp on ctl through vg, fast attack at 100 nA into 64 pF (1.56 V/ms) and a PI slew of 0.2 V/ms.
     - lock_from_top and lock_from_top_slope rows at every corner
   * - R14
     - out starts from 0 V at enable, and the first cycle reaches 790 mV of amplitude at tt.
     - serious
     - en now powers the IP down and out falls to vss. The bias block holds the transconductor off until out has settled, and the integrator's start scheme grows the sine from below its settled amplitude (R23, R26).
     - startup_overshoot and off_current rows at every corner
   * - R15
     - The transconductor's input loops and its vmid buffer had no probe, and the compensation was sized for 26 degrees of common-mode margin at fast. Probed, the common-mode margin was 25.5, 33.1 and 18.4 degrees at tt, slow and fast.
     - serious
     - transconductor_core has sense pins at its feedback gates. XM2 and XM3 are short, the error amplifiers run 2.5 uA into 1.5u/1.5u loads, and 23 kOhm sits in series with each compensation capacitor. src carries 20 fF of wire load for extraction.
     - transconductor_dm_stability, transconductor_cm_stability and transconductor_ref_stability rows (stability bench)
   * - R16
     - The gm phase lag at f0 (1.4 to 2.2 degrees) pulled the oscillator 2.5 to 3.8% below the passives' frequency.
     - serious
     - Input-loop crossover raised to 7.5 to 14 MHz and the output mirror shortened to 14.4u/3.6u. The lag is 0.81 to 0.91 degrees at tt and slow and 1.18 at fast on the schematic, which stays open because the sizings that meet it raise the THD. The Verilog-A model carries the gm phase from the drawn core (-1.45 degrees at fast), the buffer's lag, the capacitance at z, n and out, the rppd and switch capacitance of R1 and the trim bank, and Rz, and splits the shift into these terms per corner (doc/model.md). The trim runs at 27 C, where the slow corner keeps code 1.
     - transconductor_gm_phase row (gm bench); model_agreement and the shift terms of the model bench; freq_trimmed at slow
   * - R17
     - Runs stop with "timestep too small", and the osc bench's operating point converges only through ngspice's transient fallback.
     - serious
     - Every stop seen came at the comparator's flip or at its inverters right after it. The decision pair runs at 1 uA with 0.29 pF on each side, so its flip spans several steps, and the option set has trtol=0.3, so the step follows the inverters' edges. The transconductor is clamped while ib is zero, which ends the floating island that defeated the operating point, and the integrator bench steps its swing error in after the operating point, which then converges without the transient fallback (doc/failures.md).
     - every run of CI; `make crossings` on df19df6, where every run completed; `make robustness` on df19df6, where draw 20005 stopped at the integrator's fast-attack edge (open in signoff/pending)
   * - R18
     - CI takes about 26 minutes on 8 cores before the drawn core, the model and the counter add runs.
     - minor
     - The osc bench stops at 1.3 ms, where the loop is locked, the trim runs as in R25, and the drawn core is simulated from its extraction with fingers merged into one transistor each. The model bench's transistor run stops at 0.6 ms, the counter bench stops when done rises, and the lock runs are listed ahead of the block benches so that they start early.
     - run table (doc/run_table.md) and the wall time that .ci/run prints, 3339 s on 2b45086, over the 30 minutes (open in signoff/pending)
   * - R19
     - The loops inside the drawn core are proven only on the schematic, whose estimate at ctl_p and ctl_n is 10 fF each, while the merged extraction puts 102 and 112 fF there, 44.5 fF between them and 41 fF on the buffer's drive_source.
     - serious
     - Not done here, because the core's circuits and layout are frozen while the amplitude loop changes. The transconductor and buffer margins stay rows on the schematic.
     - open: rows on the drawn parasitics are still to come
   * - R20
     - Frequency figures are taken while the loop is still settling, and the datasheet tells the tester to wait 0.4 ms after en.
     - minor
     - The trim command prints the gm control's slope over each frequency window, and its confirmation and hold runs wait 0.1 ms after a code step and 0.3 ms after a supply step. The counter bench, the model bench and the datasheet's wait are not changed yet.
     - trim bench (codeN_ctl_slope_v_per_ms and hold slopes); open for the counter and model benches
   * - R21
     - The lower limit of model_trim_step cannot fail, because the bench takes the absolute value of each step.
     - serious
     - Not done here.
     - open
   * - R22
     - The model is compared with the transistors only at code 22 and the corner's own temperature.
     - serious
     - Not done here.
     - open
   * - R23
     - The start-up overshoots the settled amplitude by 21 to 55%, and out stays more than 440 mV from its DC level for up to 0.8 ms at hot crossings.
     - serious
     - The bias block holds the transconductor's current off until ready, about 11 to 35 us after en, so that the step of out at enable decays in the passive network. The integrator's state is preset below lock, a start boost and a proportional path into the zero node start the sine, pk is held low until ready, and the integrator integrates on 16 pF. The stability bench's operating point failed at slow because the preset switch tied vg to the OTA's own output and the start delay charged a node with no DC path; both are mended (doc/failures.md).
     - startup_overshoot row at every corner and in the mismatch samples; make crossings (0 to 9.6%) and make robustness (0% in all 20 draws) on d638ff8, whose single-device resistor chains went back afterwards
   * - R24
     - The trim range is nearly used up at the slow corner, and the frequency shift from the passives is 7.2 to 9.9% against the 6% budget.
     - minor
     - Not done here, because the buffer's lag and the trim bank's capacitance belong to the core.
     - frequency_shift_budget, open in signoff/pending
   * - R25
     - CI takes 50 minutes and oversubscribes the cores, with four trim runs at once inside one worker.
     - minor
     - The trim command runs one ngspice run at a time, four a corner: the middle code, one run that steps the trim pins through the computed code and its neighbours as a tester does, and one run a temperature that steps the supply from 3.0 to 3.6 V. The osc runs end at 1.3 ms, because the loop now locks within about 0.7 ms. The model command runs its transistor oscillator after its own runs, one at a time. The clean-clone runs still take about 56 minutes: at trtol=0.3 an osc run takes about 9 minutes of CPU with eight runs at a time, and the sign-off needs about 300 CPU minutes. trtol at its default would halve that, but it stopped runs at the comparator's and the core buffer's logic edges (doc/failures.md); open in signoff/pending.
     - run table (doc/run_table.md) and the wall time that .ci/run prints
   * - R26
     - en does not power the IP down, and the IP draws 98 uA with en low.
     - serious
     - en now switches every bias current, the buffer's too, and out falls to vss. The start from there is the start of R23.
     - off_current row at every corner; startup and startup_overshoot from the powered-down state
   * - R27
     - The README's first command fails on a fresh clone.
     - serious
     - make osc-tt builds the drawn core, its schematic and merged extraction and the model, and runs the nominal tt run alone.
     - make osc-tt on a clean clone, with its time in the README
   * - R28
     - Not every run completes: a crossing stopped at the comparator's second inverter, and robustness draw 20005 at the fast-attack NAND.
     - serious
     - The comparator's first output inverter has long devices, so that its crossing current stays under 20 uA and the simulator follows its edge. make crossings runs the sixteen combinations of ss and ff, wcs and bcs, -40 and 125 C, and 3.0 and 3.6 V. Draw 20005 no longer trips fast attack at start-up, so the NAND's edge is not reached there, and the edge itself is not changed. The option set keeps trtol=0.3, because the default of 7 stopped five runs at logic edges. The stability bench's transient operating point runs 100 ms, so that it no longer ends with the start ramp low. With the resistor chains of the bias block, integrator and peak detector drawn as single devices (d638ff8) every crossing and every draw completed, but CI's mismatch sample 5 stopped in the comparator's output chain; slowing that chain with 1 MOhm source resistors stopped the counter bench's d_cosim instead, so both went back (doc/failures.md).
     - make crossings and make robustness on d638ff8 (doc/crossings.md, doc/robustness.md): every run complete; the stability bench at the sixteen crossings on d3cc229; the crossings and draws on the present circuits are still to be run, and the comparator's edges stay open (signoff/pending)
