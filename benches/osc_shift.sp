bianco-sine oscillator with out's level shifted at the amplitude detector

* Copy of the top cell with a DC source between out and the peak detector,
* which the top cell itself must not hold. Keep it equal to the top otherwise.
.subckt bianco_sine_shifted vdd vss vddd ibias vref en t0 t1 t2 t3 t4 t5 out sq

Xbias vdd vss ibias en ib_gm ib_buf ib_pk ib_int ib_cmp ready bias
Xcore vdd vss vref vctl ib_gm ib_buf t0 t1 t2 t3 t4 t5 out vmid core

* amplitude loop, its detector fed from out through the test shift
Vshift detect out {shift}
Xpk vdd vss detect vref ready pk rep pkn repn fast ib_pk peak_detector
Xint vdd vss pk rep pkn repn ready vref vctl fast ib_int integrator

* squared sine, high while out is above vmid
Xcmp vdd vss vmid out cmp ib_cmp comparator
Xlvl vddd vss cmp sq level_down

* wire-load estimates
Cw_vctl vctl vss 15f
Cw_pk pk vss 10f
Cw_rep rep vss 10f
Cw_pkn pkn vss 10f
Cw_repn repn vss 10f
Cw_cmp cmp vss 15f
Cw_ready ready vss 15f
.ends bianco_sine_shifted

.param vdd=3.3 vddd=1.2

* Run settings, changed with signoff sim --at NAME=VALUE
* code: trim code on t5..t0, 22 is the design code at tt
* en_at: rising edge of en; the vdd current with en low is taken over the half before it
* vref_delay: vref rises this long after en, 0 holds it from the start
* ctl_start: gm control level at the start with the preset released, 0 leaves the integrator's own preset
* tstop: end of the transient
* shift: DC added to out at the detector's input
.param code=22 en_at=10u vref_delay=0 ctl_start=0 tstop=1.3m shift=0

* supplies and host-side sources
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
* With vref_delay at 0 the pulse is flat and starts at tstop, so it adds no breakpoint.
Vref vref_host 0 PULSE({vref_delay > 0 ? 0 : 2.2} 2.2 {vref_delay > 0 ? en_at + vref_delay : tstop} 1u 1u 1 2)
Rref vref_host vref 100
Ibias 0 ibias 10u
Ribias ibias 0 10Meg
Ven en_host 0 PWL(0 0 {en_at} 0 {en_at + 10n} {vdd})
Ren en_host en 1k

* trim pins from the bits of code
Vt0 t0_host 0 {vdd*(code - 2*floor(code/2))}
Vt1 t1_host 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vt2 t2_host 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vt3 t3_host 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vt4 t4_host 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vt5 t5_host 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Rt0 t0_host t0 1k
Rt1 t1_host t1 1k
Rt2 t2_host t2 1k
Rt3 t3_host t3 1k
Rt4 t4_host t4 1k
Rt5 t5_host t5 1k

Xdut vdd 0 vddd ibias vref en t0 t1 t2 t3 t4 t5 out sq bianco_sine_shifted

* sensor load and the counter's first gate
Cload out 0 10p
Rload out 0 100k
Xgate sq_b sq vddd 0 sg13g2_inv_1

* Start the integrator from ctl_start with its preset released and the bias
* block's start delay run out, as after an overload with en high. Its
* capacitors hold ctl_start - vcm, so that ctl stays there until the loop moves
* it. Run with en_at=1n for that case. ready is then high before the bias
* currents flow, so the OTA's first stage is held off as en low would hold it.
* An operating point with en already high and ctl held at the top failed at
* slow and fast.
.if (ctl_start > 0)
.ic v(xdut.vctl)={ctl_start} v(xdut.xint.zero)={ctl_start} v(xdut.xint.vg)=1.2 v(xdut.xint.xcore.preset)=0 v(xdut.xbias.ramp)={vdd} v(xdut.xint.xcore.first)={vdd}
.endif

.save v(out) v(en) i(vdd) v(xdut.vctl)
* The truncation error test sets the step at the edges, so 100 ns bounds it only
* on the sine: 270 time points a settled cycle against 404 with 40 ns (0.5 ms runs
* of the osc deck at tt on revision b33cc8b). The trapezoidal rule's phase error,
* (w h)^2/12 at step h, is 0.033% at 100 kHz, and the runs read the frequency 0.03
* to 0.05% lower than with 40 ns.
.tran 20n {tstop} 0 100n

* The start runs at the option set's trtol=0.3, which follows every logic edge
* of enable: en, the integrator's preset release about 20 us later and the bias
* block's ready about 22 us later; trtol=1 stopped runs at that ready edge. From
* 60 us after en the only edges left are the comparator's, whose output
* inverters slew through 1 MOhm, and trtol=3 then takes 128 time points a
* settled cycle at tt against 262 (1.3 ms runs of the osc deck, clean-clone runs
* of d18b0f9 against da7f96d).
.csparam loose_at={en_at + 60u}
.csparam loose_trtol=3

.control
set wr_singlescale
set wr_vecnames
stop when time > $&loose_at
run
option trtol=$&loose_trtol
delete all
resume
wrdata osc.dat v(out) v(en) i(vdd) v(xdut.vctl)
.endc
.end
