* Peak detectors with replicas

.subckt peak_detector vdd vss in vref en pk rep pkn repn fast ib

* Mirror ib, 25 nA per unit of 1u/10u
XMbias ib ib vss vss sg13_hv_nmos w=40u l=10u ng=40     ; forty units take the 1 uA of ib
XMsink pk ib vss vss sg13_hv_nmos w=1u l=10u ng=1       ; one unit, 25 nA droops 12.5 pF by 20 mV per cycle
XMrsink rep ib vss vss sg13_hv_nmos w=8u l=10u ng=8     ; eight units, the replica runs at 8 times the droop current
XMbleed bleed ib vss vss sg13_hv_nmos w=2u l=10u ng=2 ; two units, three times the droop with fast high
XMrbleed rbleed ib vss vss sg13_hv_nmos w=16u l=10u ng=16 ; sixteen units keep the replica at 8 times the follower with fast high
XMpfeed pref ib vss vss sg13_hv_nmos w=8u l=10u ng=8     ; eight units, 200 nA into the PMOS diode

* Mirror 200 nA into the trough pull-ups
XMpdiode pref pref vdd vdd sg13_hv_pmos w=8u l=10u ng=8      ; eight units of 1u/10u
XMsource pkn pref vdd vdd sg13_hv_pmos w=1u l=10u ng=1       ; one unit, 25 nA droops pkn upward like pk
XMrsource repn pref vdd vdd sg13_hv_pmos w=8u l=10u ng=8     ; eight units, the trough replica at 8 times its droop

* Pull pkn up while en is high and ready is still low. From where the
* follower leaves it while out is at vss, 25 nA took about 0.9 ms to bring pkn
* up to the trough, and the loop read a large sine all that time. The pull-up
* is a current from pref, because out charges from vss during the delay and
* the trough follower conducts against it, and with en low it carries nothing.
XMpkn_source pkn_pull pref vdd vdd sg13_hv_pmos w=4u l=0.5u      ; W/L 8 against the diode's 0.8, about 2 uA
XMpkn_switch pkn en pkn_pull vdd sg13_hv_pmos w=1u l=0.4u        ; minimum, open once ready rises

* Follow the peak and the reference
XMfollow vdd in pk vss sg13_hv_nmos w=40u l=2u ng=8     ; wide, so that the 200 nA peak pulse stays in weak inversion
XMreplica vdd vref rep vss sg13_hv_nmos w=40u l=2u ng=8 ; same as the follower, area for matching

* Bleed pkn upward while fast is high, three times its droop, with the trough
* replica raised alike. Without it pkn held the trough of a clipping sine for
* about a millisecond after fast attack, and the loop cut gm until the sine died.
XMfast_n fast_b fast vss vss sg13_hv_nmos w=1u l=0.45u            ; minimum logic
XMfast_p fast_b fast vdd vdd sg13_hv_pmos w=2u l=0.4u             ; twice the NMOS for a centred threshold
XMnbleed nbleed pref vdd vdd sg13_hv_pmos w=2u l=10u ng=2         ; two units, three times the droop with fast high
XMrnbleed rnbleed pref vdd vdd sg13_hv_pmos w=16u l=10u ng=16     ; sixteen units keep the trough replica at 8 times the follower
XMnswitch pkn fast_b nbleed vdd sg13_hv_pmos w=1u l=0.4u          ; minimum, carries only 50 nA
XMrnswitch repn fast_b rnbleed vdd sg13_hv_pmos w=1u l=0.4u       ; minimum, carries 400 nA

* Follow the trough and its reference at 7/11 of vref. Each well sits on its
* source, so that the follower's gain is one. With the wells on vdd the gain
* was 0.73, and with the integrator's NMOS level shift the trough path had 0.61
* against the crest follower's 0.83, so that 15% of a shift of out's DC level
* reached the amplitude.
XMfollow_n vss in pkn pkn sg13_hv_pmos w=40u l=2u ng=8    ; wide, so that the 200 nA trough pulse stays in weak inversion
XMreplica_n vss trough_ref repn repn sg13_hv_pmos w=40u l=2u ng=8 ; same as the trough follower, area for matching

* Divide vref by 14/22 for the trough reference, 2 x 400 mV below vref
XRt1 vref t1 vss rhigh w=1u l=70u ; 104k unit, 2.3M in all keeps vref's load near 1 uA
XRt2 t1 t2 vss rhigh w=1u l=70u ; ratio unit
XRt3 t2 t3 vss rhigh w=1u l=70u ; ratio unit
XRt4 t3 t4 vss rhigh w=1u l=70u ; ratio unit
XRt5 t4 t5 vss rhigh w=1u l=70u ; ratio unit
XRt6 t5 t6 vss rhigh w=1u l=70u ; ratio unit
XRt7 t6 t7 vss rhigh w=1u l=70u ; ratio unit
XRt8 t7 trough_ref vss rhigh w=1u l=70u ; ratio unit
XRt9 trough_ref t9 vss rhigh w=1u l=70u ; ratio unit
XRt10 t9 t10 vss rhigh w=1u l=70u ; ratio unit
XRt11 t10 t11 vss rhigh w=1u l=70u ; ratio unit
XRt12 t11 t12 vss rhigh w=1u l=70u ; ratio unit
XRt13 t12 t13 vss rhigh w=1u l=70u ; ratio unit
XRt14 t13 t14 vss rhigh w=1u l=70u ; ratio unit
XRt15 t14 t15 vss rhigh w=1u l=70u ; ratio unit
XRt16 t15 t16 vss rhigh w=1u l=70u ; ratio unit
XRt17 t16 t17 vss rhigh w=1u l=70u ; ratio unit
XRt18 t17 t18 vss rhigh w=1u l=70u ; ratio unit
XRt19 t18 t19 vss rhigh w=1u l=70u ; ratio unit
XRt20 t19 t20 vss rhigh w=1u l=70u ; ratio unit
XRt21 t20 t21 vss rhigh w=1u l=70u ; ratio unit
XRt22 t21 vss vss rhigh w=1u l=70u ; ratio unit
XCtrough trough_ref vss cap_cmim w=26u l=26u ; 1 pF against kickback on the 0.5M tap

* Hold the peak on 12.5 pF
XChold1 pk vss cap_cmim w=64u l=65u   ; half of the hold capacitor, under the 5625 um2 device limit
XChold2 pk vss cap_cmim w=64u l=65u   ; half of the hold capacitor
XCholdn1 pkn vss cap_cmim w=64u l=65u ; half of the trough hold capacitor, as for pk
XCholdn2 pkn vss cap_cmim w=64u l=65u ; half of the trough hold capacitor

* Filter rep against kickback from the integrator inputs
XCrep rep vss cap_cmim w=26u l=26u    ; about 1 pF, 0.2 us with the replica's output resistance
XCrepn repn vss cap_cmim w=26u l=26u  ; about 1 pF, as for rep

* Bleed the hold capacitor while fast is high
XMswitch pk fast bleed vss sg13_hv_nmos w=1u l=0.45u ng=1 ; minimum, carries only 50 nA
XMrswitch rep fast rbleed vss sg13_hv_nmos w=1u l=0.45u ng=1 ; minimum, carries 400 nA

* Wire-load estimates
Cw_pk pk vss 10f
Cw_rep rep vss 10f
Cw_ib ib vss 10f
Cw_bleed bleed vss 3f
Cw_pkn pkn vss 10f
Cw_repn repn vss 10f
Cw_pref pref vss 5f
Cw_pkn_pull pkn_pull vss 3f
Cw_fast_b fast_b vss 5f
Cw_nbleed nbleed vss 3f
Cw_rnbleed rnbleed vss 3f
Cw_trough_ref trough_ref vss 10f

.ends peak_detector
