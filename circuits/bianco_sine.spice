* bianco-sine top
.subckt bianco_sine vdd vss vddd ibias vref en t0 t1 t2 t3 t4 t5 out sq

Xbias vdd vss ibias en ib_gm ib_buf ib_pk ib_int ib_cmp ready bias
Xcore vdd vss vref vctl ib_gm ib_buf t0 t1 t2 t3 t4 t5 out vmid core

* amplitude loop, started on ready once out has settled after en
Xpk vdd vss out vref ready pk rep pkn repn fast ib_pk peak_detector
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
.ends bianco_sine
