bianco-sine oscillator from enable to settled output
.include ../circuits/bianco_sine.spice
.include ../circuits/core.spice

.param vdd=3.3 vddd=1.2

* Unbiased nodes float while en is low, which leaves the operating point singular.
* A 1 TOhm shunt on every node removes that and draws at most a few pA.
.option rshunt=1e12

* supplies and host-side sources
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vref vref_host 0 2.2
Rref vref_host vref 100
Ibias 0 ibias 10u
Ribias ibias 0 10Meg
Ven en_host 0 PWL(0 0 10u 0 10.01u {vdd})
Ren en_host en 1k

* design code 22 at tt
Vt0 t0_host 0 0
Vt1 t1_host 0 {vdd}
Vt2 t2_host 0 {vdd}
Vt3 t3_host 0 0
Vt4 t4_host 0 {vdd}
Vt5 t5_host 0 0
Rt0 t0_host t0 1k
Rt1 t1_host t1 1k
Rt2 t2_host t2 1k
Rt3 t3_host t3 1k
Rt4 t4_host t4 1k
Rt5 t5_host t5 1k

Xdut vdd 0 vddd ibias vref en t0 t1 t2 t3 t4 t5 out sq bianco_sine

* sensor load and the counter's first gate
Cload out 0 10p
Rload out 0 100k
Xgate sq_b sq vddd 0 sg13g2_inv_1

.save v(out) v(en) i(vdd)
.tran 20n 2.4m 0 20n

.control
set wr_singlescale
set wr_vecnames
run
wrdata osc.dat v(out) v(en) i(vdd)
.endc
.end
