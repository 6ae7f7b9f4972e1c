Integrator gains, fast attack, preset and stability
.include ../../circuits/integrator.spice

* Drive supply, bias, vref and en
Vvdd vdd 0 {vdd}
Ibias 0 ib pwl(0 0 20u 0 20.01u 1u)
Rbias ib 0 10meg
Vvref vref_source 0 2.2
Rvref vref_source vref 100
Ven en_source 0 pwl(0 0 20u 0 20.01u {vdd})
Ren en_source en 1k

* Pick the circuit: 1 for the AC copies, 0 for the transient copies
.param stability = 1

.if (stability == 0)

* Model the replica output, about 180k
Vrep rep_source 0 1.40
Rrep rep_source rep 180k
Crep rep 0 1p

* Hold the trough and its replica level, about 2.15 V
Vrepn repn_source 0 2.15
Rrepn repn_source repn 180k
Crepn repn 0 1p
Vpkn pkn_source 0 2.15
Rpkn pkn_source pkn 1meg
Cpkn pkn 0 12.5p

* Step the held peak around rep through the hold capacitor
Vpk pk_source 0 pwl(0 1.40 20u 1.40 20.1u 1.38 1m 1.38 1.0001m 1.42 2m 1.42 2.0001m 1.60 2.4m 1.60 2.4001m 1.42)
Rpk pk_source pk 1meg
Cpk pk 0 12.5p

* Load ctl with the attenuator and fast with the bleed switch
Rload ctl 0 500k
Cload ctl 0 1p
XMfast_load 0 fast 0 0 sg13_hv_nmos w=1u l=0.45u ng=1

Xdut vdd 0 pk rep pkn repn en vref ctl fast ib integrator

* Repeat with vref arriving 100 us after en
Vvdd_late vdd_late 0 {vdd}
Ibias_late 0 ib_late pwl(0 0 20u 0 20.01u 1u)
Rbias_late ib_late 0 10meg
Vvref_late vref_late_source 0 pwl(0 0 120u 0 125u 2.2)
Rvref_late vref_late_source vref_late 100
Brep_late rep_late_source 0 v = max(v(vref_late) - 0.80, 0)
Rrep_late rep_late_source rep_late 180k
Crep_late rep_late 0 1p
Bpk_late pk_late_source 0 v = max(v(vref_late) - 0.85, 0)
Rpk_late pk_late_source pk_late 1meg
Cpk_late pk_late 0 12.5p
Brepn_late repn_late_source 0 v = 0.636*v(vref_late) + 0.75
Rrepn_late repn_late_source repn_late 180k
Crepn_late repn_late 0 1p
Rpkn_late repn_late_source pkn_late 1meg
Cpkn_late pkn_late 0 12.5p
Rload_late ctl_late 0 500k
Cload_late ctl_late 0 1p
Xlate vdd_late 0 pk_late rep_late pkn_late repn_late en vref_late ctl_late fast_late ib_late integrator

* Sweep pk slowly across the fast-attack threshold
Vvdd_sweep vdd_sweep 0 {vdd}
Ibias_sweep 0 ib_sweep 1u
Rbias_sweep ib_sweep 0 10meg
Vpk_sweep pk_sweep_source 0 pwl(0 1.40 0.1m 1.40 1.35m 1.60 2.6m 1.40)
Rpk_sweep pk_sweep_source pk_sweep 1meg
Cpk_sweep pk_sweep 0 12.5p
Rload_sweep ctl_sweep 0 500k
Cload_sweep ctl_sweep 0 1p
Xsweep vdd_sweep 0 pk_sweep rep pkn repn en vref ctl_sweep fast_sweep ib_sweep integrator

* Drive two more copies to the rails by 100 mV of error through 10G. The error
* steps in at 10 us, because an operating point with each copy already on its
* rail did not converge.
Vvdd_swing vdd_swing 0 {vdd}
Ven_swing en_swing_source 0 {vdd}
Ren_swing en_swing_source en_swing 1k
Vrep_swing rep_swing 0 1.40
Vtrough_swing trough_swing 0 2.15
Ibias_high 0 ib_high 1u
Rbias_high ib_high 0 10meg
Vpk_high pk_high 0 pwl(0 1.40 10u 1.40 10.1u 1.30)
Rload_high drive_high 0 500k
Xcore_high vdd_swing 0 pk_high rep_swing trough_swing trough_swing en_swing vref drive_high vg_high fast_high ib_high integrator_core
Rdc_high vg_high drive_high 10g
Ibias_low 0 ib_low 1u
Rbias_low ib_low 0 10meg
Vpk_low pk_low 0 pwl(0 1.40 10u 1.40 10.1u 1.50)
Rload_low drive_low 0 500k
Xcore_low vdd_swing 0 pk_low rep_swing trough_swing trough_swing en_swing vref drive_low vg_low fast_low ib_low integrator_core
Rdc_low vg_low drive_low 10g

.else

* Break the OTA loop between its output and the feedback network.
* 1G across the feedback network closes the loop at DC, so that the operating
* point converges. It acts below 5 Hz, far below the OTA loop's crossover.
Vvdd_ac vdd_ac 0 {vdd}
Ibias_ac 0 ib_ac 1u
Rbias_ac ib_ac 0 10meg
Ven_ac en_ac_source 0 {vdd}
Ren_ac en_ac_source en_ac 1k
Vrep_ac rep_ac_source 0 1.40
Rrep_ac rep_ac_source rep_ac 180k
Crep_ac rep_ac 0 1p
Vpk_ac pk_ac_source 0 1.40
Rpk_ac pk_ac_source pk_ac 1meg
Cpk_ac pk_ac 0 12.5p
Vrepn_ac repn_ac_source 0 2.15
Rrepn_ac repn_ac_source repn_ac 180k
Crepn_ac repn_ac 0 1p
Vpkn_ac pkn_ac_source 0 2.15
Rpkn_ac pkn_ac_source pkn_ac 1meg
Cpkn_ac pkn_ac 0 12.5p
Rload_ac drive_ac 0 500k
Cload_ac drive_ac 0 1p
Xcore_ac vdd_ac 0 pk_ac rep_ac pkn_ac repn_ac en_ac vref drive_ac vg_ac fast_ac ib_ac integrator_core
Rdc_ac vg_ac ctl_ac 1g
Vbreak ctl_ac drive_ac dc 0 ac 1
Xfeedback_ac ctl_ac vg_ac 0 zero_ac integrator_feedback
.nodeset v(drive_ac)=1.5 v(ctl_ac)=1.5 v(vg_ac)=1.5

.endif

.control
save v(drive_ac) v(ctl_ac) v(vg_ac)

* Check the operating point
echo "integrator: operating point"
op
let ctl_op_v = v(drive_ac)
let vg_op_v = v(vg_ac)
print ctl_op_v vg_op_v
set ctl_op = "$&ctl_op_v"
set vg_op = "$&vg_op_v"

* Measure the OTA loop gain. Reset first, because ngspice starts a second
* operating point from the first one's solution, and from there its source
* stepping failed at the slow corner.
echo "integrator: AC loop gain"
reset
ac dec 40 1 100meg
let loop_gain = -v(drive_ac)/v(ctl_ac)
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossover_phase find loop_phase when loop_db=0 fall=1
let integrator_pm_deg = 180 + crossover_phase
print integrator_pm_deg crossover_hz

* Rebuild with the transient copies
alterparam stability = 0
reset
save v(ctl) v(fast) v(ctl_late) v(pk_sweep) v(fast_sweep) v(rep) v(drive_high) v(drive_low) i(Vvdd)

* Step the error, then run fast attack
echo "integrator: transient, preset, gain steps and fast attack"
tran 100n 2.6m 0 1u
meas tran ctl_preset find v(ctl) at=15u
meas tran ctl_start_max max v(ctl) from=20u to=80u
meas tran ctl_start_min min v(ctl) from=20u to=80u
meas tran ctl_a1 find v(ctl) at=0.3m
meas tran ctl_a2 find v(ctl) at=0.9m
meas tran ctl_b1 find v(ctl) at=1.3m
meas tran ctl_b2 find v(ctl) at=1.9m
meas tran ctl_fa1 find v(ctl) at=2.1m
meas tran ctl_fa2 find v(ctl) at=2.3m
meas tran fast_on when v(fast)=1.5 rise=1 td=2m
meas tran fast_off when v(fast)=1.5 fall=1 td=2.4m
meas tran ctl_late_hold find v(ctl_late) at=110u
meas tran ctl_late_min min v(ctl_late) from=125u to=600u
meas tran ctl_late_end find v(ctl_late) at=600u
meas tran ivdd avg i(Vvdd) from=0.5m to=0.9m
meas tran swing_high_v find v(drive_high) at=2.6m
meas tran pk_trip find v(pk_sweep) when v(fast_sweep)=1.5 rise=1 td=0.1m
meas tran pk_release find v(pk_sweep) when v(fast_sweep)=1.5 fall=1 td=1.35m
meas tran rep_level find v(rep) at=1m
meas tran swing_low_v find v(drive_low) at=2.6m

* Fit the two error steps of +-20 mV
let preset_v = ctl_preset
let start_jump_mv = 1000*max(ctl_start_max - ctl_preset, ctl_preset - ctl_start_min)
let slope_a = (ctl_a2 - ctl_a1)/0.6m
let slope_b = (ctl_b2 - ctl_b1)/0.6m
let ki_per_s = (slope_a - slope_b)/0.04
let step_mv = 1000*((ctl_a2 + slope_a*0.1m) - (ctl_b1 - slope_b*0.3m))
let kp = step_mv/1000/0.04

* Compare fast attack with the PI slope at 50 mV
let fa_v_per_ms = (ctl_fa1 - ctl_fa2)/0.2
let fa_ratio = fa_v_per_ms/(ki_per_s*0.05/1000)
let fast_on_us = 1e6*(fast_on - 2m)
let fast_off_us = 1e6*(fast_off - 2.4m)
let ivdd_ua = -1e6*ivdd
let fa_trip_mv = 1000*(pk_trip - rep_level)
let fa_release_mv = 1000*(pk_release - rep_level)

* Estimate the input offset from the current through 1G (64 pF integrator)
let offset_mv = 1000*($ctl_op - $vg_op)/(1e9*ki_per_s*64p)

print preset_v start_jump_mv ki_per_s kp fa_v_per_ms fa_ratio fa_trip_mv fa_release_mv fast_on_us fast_off_us
print ctl_late_hold ctl_late_min ctl_late_end swing_high_v swing_low_v ivdd_ua offset_mv
quit
.endc
.end
