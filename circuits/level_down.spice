* Level-down inverter

.subckt level_down vddd vss in out
XMpull_up out in vddd vddd sg13_hv_pmos w=8u l=0.4u ng=2  ; wide, only 1.08 V of gate drive at slow
XMpull_down out in vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; full vdd of gate drive
.ends level_down
