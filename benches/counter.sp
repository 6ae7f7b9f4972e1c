bianco-sine test-mode counter on the transistor oscillator
.include ../circuits/bianco_sine.spice

.param vdd=3.3 vddd=1.2

* Run settings, changed with signoff sim --at NAME=VALUE
* code: trim code on t5..t0. 32 is the middle code, whose count the tester
*   reads first to compute the trim, so the bench checks exactly that count.
* start_at: start pulse to the counter, on a whole multiple of 100 ns
* tstop: latest end of the run, which stops once done is asserted
.param code=32 start_at=0.4m tstop=1.5m

* supplies and host-side sources
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vref vref_host 0 2.2
Rref vref_host vref 100
Ibias 0 ibias 10u
Ribias ibias 0 10Meg
Ven en_host 0 PWL(0 0 10u 0 10.01u {vdd})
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

Xdut vdd 0 vddd ibias vref en t0 t1 t2 t3 t4 t5 out sq bianco_sine

* sensor load
Cload out 0 10p
Rload out 0 100k

* Counter input: the first gate on sq, then a second one that gives the
* bridge sq's own polarity, so that the counter counts rising edges of sq
Xgate sq_b sq vddd 0 sg13g2_inv_1
Xsecond sq_in sq_b vddd 0 sg13g2_inv_1

* tester controls on the vddd rail
Vrst rst_n 0 PWL(0 0 1u 0 1.002u {vddd})
Vstart start 0 PWL(0 0 {start_at} 0 {start_at + 2n} {vddd})

* Bridge at half the rail. One threshold keeps an edge from passing through
* an unknown state, which the synchronizer would carry into the count.
Abridge [start rst_n sq_in] [start_d rst_n_d sq_d] bridge
.model bridge adc_bridge in_low={vddd/2} in_high={vddd/2}

* counter in Icarus, compiled by make cosim. Icarus cannot step back, and with the
* default output delay of 1 ns d_cosim cut the accepted step back to done's time
* when done rose, so that a rejected step after it fell behind Icarus's time and
* the run ended ("time reversal in Icarus Shim VPI"). With 1 us its outputs reach
* ngspice 1 us late and no step is cut; the count is read when done is seen.
Acounter [start_d rst_n_d sq_d] [done count15 count14 count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0] counter
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/counter/counter_cosim.vvp"] delay=1u

* done as a voltage, which ends the run
Adone [done] [done_v] done_level
.model done_level dac_bridge out_low=0 out_high={vddd}

.save v(out) v(done_v)
* Step control as in the osc bench: the truncation error test sets the step at
* the edges, 100 ns bounds it on the sine, and trtol=0.3 of the option set
* holds until 60 us after en. After it trtol=1, not the osc bench's 3, because
* ngspice holds trtol at 1 at most beside XSPICE devices.
.tran 20n {tstop} 0 100n
.csparam loose_at=70u
.csparam loose_trtol=1

.control
set wr_singlescale
set wr_vecnames
stop when time > $&loose_at
run
option trtol=$&loose_trtol
delete all
stop when v(done_v) > 0.5
resume
wrdata counter.dat v(out)
eprvcd sq_d done count15 count14 count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 > counter.vcd
.endc
.end
