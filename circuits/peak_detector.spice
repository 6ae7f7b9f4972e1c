* Peak detector with replica

.subckt peak_detector vdd vss in vref pk rep fast ib

* Mirror ib, 25 nA per unit of 1u/10u
XMbias ib ib vss vss sg13_hv_nmos w=40u l=10u ng=40     ; forty units take the 1 uA of ib
XMsink pk ib vss vss sg13_hv_nmos w=1u l=10u ng=1       ; one unit, 25 nA droops 12.5 pF by 20 mV per cycle
XMrsink rep ib vss vss sg13_hv_nmos w=8u l=10u ng=8     ; eight units, the replica runs at 8 times the droop current
XMbleed bleed ib vss vss sg13_hv_nmos w=2u l=10u ng=2 ; two units, three times the droop with fast high
XMrbleed rbleed ib vss vss sg13_hv_nmos w=16u l=10u ng=16 ; sixteen units keep the replica at 8 times the follower with fast high

* Follow the peak and the reference
XMfollow vdd in pk vss sg13_hv_nmos w=40u l=2u ng=8     ; wide, so that the 200 nA peak pulse stays in weak inversion
XMreplica vdd vref rep vss sg13_hv_nmos w=40u l=2u ng=8 ; same as the follower, area for matching

* Hold the peak on 12.5 pF
XChold1 pk vss cap_cmim w=64u l=65u   ; half of the hold capacitor, under the 5625 um2 device limit
XChold2 pk vss cap_cmim w=64u l=65u   ; half of the hold capacitor

* Filter rep against kickback from the integrator inputs
XCrep rep vss cap_cmim w=26u l=26u    ; about 1 pF, 0.2 us with the replica's output resistance

* Bleed the hold capacitor while fast is high
XMswitch pk fast bleed vss sg13_hv_nmos w=1u l=0.45u ng=1 ; minimum, carries only 50 nA
XMrswitch rep fast rbleed vss sg13_hv_nmos w=1u l=0.45u ng=1 ; minimum, carries 400 nA

* Wire-load estimates
Cw_pk pk vss 10f
Cw_rep rep vss 10f
Cw_ib ib vss 10f
Cw_bleed bleed vss 3f

.ends peak_detector
