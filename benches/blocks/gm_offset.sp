bianco-sine transconductor offset
* At DC n equals out, so the transconductor's output offset current flows
* into R1 (80 kOhm) and moves z and out by that much.
* The transconductor is drawn inside the core, so this bench reads its schematic.
.include ../../circuits/transconductor.spice

Vdd vdd 0 {vdd}
Ib 0 ib 5u
Rib ib 0 10Meg

* Hold both inputs and z at the DC level, vmid through its divider
Vin in 0 1.8
Rvmid in vmid 160k
Vz z 0 1.8

* Set the gm control at its locked level
Vctl ctl_host 0 1.1
Rctl ctl_host vctl 10k

Xgm vdd 0 in in z vctl vmid ib transconductor

.control
op
let gm_offset_mv = 1000*80k*i(Vz)
print gm_offset_mv
quit
.endc
.end
