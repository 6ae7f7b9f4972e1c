bianco-sine core DC level of out against its 0.818 vref target
.include ../circuits/core.spice

.param vdd=3.3

* supplies and host-side sources
Vdd vdd 0 {vdd}
Vref vref_host 0 2.2
Rref vref_host vref 100
* gm at its lowest setting, which keeps the core alone below the condition of oscillation
Vctl vctl_host 0 0.5
Rctl vctl_host vctl 10k

* bias currents into the core's mirrors
Igm vdd ib_gm 5u
Rgm ib_gm 0 10Meg
Ibuf vdd ib_buf 5u
Rbuf ib_buf 0 10Meg

* design code 22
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

Xdut vdd 0 vref vctl ib_gm ib_buf t0 t1 t2 t3 t4 t5 out vmid core

* sensor load
Cload out 0 10p
Rload out 0 100k
.nodeset v(xdut.z)=1.8 v(xdut.n)=1.8 v(out)=1.8 v(vmid)=1.8

.control
op
let out_error_mv = 1000*(v(out) - 0.818*v(vref))
let vmid_error_mv = 1000*(v(vmid) - 0.818*v(vref))
let idd_ua = -1e6*i(Vdd)
print out_error_mv vmid_error_mv idd_ua
.endc
.end
