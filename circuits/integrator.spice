* PI integrator with fast attack

.subckt integrator vdd vss pk rep pkn repn en vref ctl fast ib
Xcore vdd vss pk rep pkn repn en vref ctl vg fast ib integrator_core
Xfeedback ctl vg vss zero integrator_feedback

* Mirror ib into the PMOS references of the two paths into zero
XMprop_feed prop_bias ib vss vss sg13_hv_nmos w=1u l=8u          ; half a unit of the core's ib mirror, 50 nA
XMprop_diode prop_bias prop_bias vdd vdd sg13_hv_pmos w=8u l=2u ng=8 ; reference for the proportional tail
XMprop_tail prop_tail prop_bias vdd vdd sg13_hv_pmos w=8u l=2u ng=8  ; 50 nA, linear over pk - rep of +-0.47 V
XMboost_feed boost_bias ib vss vss sg13_hv_nmos w=3u l=8u ng=3   ; one and a half units, 150 nA
XMboost_diode boost_bias boost_bias vdd vdd sg13_hv_pmos w=8u l=2u ng=8 ; reference for the boost tail
XMboost_tail boost_tail boost_bias vdd vdd sg13_hv_pmos w=7u l=2u ng=7  ; 130 nA, 0.27 V through Rz

* Steer the error into zero. The OTA holds vg, so this current passes through
* Rz alone and never reaches the capacitors. It adds 0.22 V/V of proportional
* gain, which sets gm back as the sine grows toward vref.
XMprop_pk prop_mirror pk prop_src_pk vdd sg13_hv_pmos w=20u l=5u ng=4 ; as the comparison pair
XMprop_rep zero rep prop_src_rep vdd sg13_hv_pmos w=20u l=5u ng=4     ; matched to XMprop_pk
XMprop_load prop_mirror prop_mirror vss vss sg13_hv_nmos w=2u l=4u    ; small gate, settles within 1 us of en
XMprop_out zero prop_mirror vss vss sg13_hv_nmos w=2u l=4u            ; matched to XMprop_load
XRpp1 prop_tail pp1 vss rhigh w=0.5u l=676u ; 2 MOhm segment, four give 8 MOhm
XRpp2 pp1 pp2 vss rhigh w=0.5u l=676u ; same segment
XRpp3 pp2 pp3 vss rhigh w=0.5u l=676u ; same segment
XRpp4 pp3 prop_src_pk vss rhigh w=0.5u l=676u ; same segment
XRpr1 prop_tail pr1 vss rhigh w=0.5u l=676u ; 2 MOhm segment, four give 8 MOhm
XRpr2 pr1 pr2 vss rhigh w=0.5u l=676u ; same segment
XRpr3 pr2 pr3 vss rhigh w=0.5u l=676u ; same segment
XRpr4 pr3 prop_src_rep vss rhigh w=0.5u l=676u ; same segment

* Make a second replica about 0.25 V below rep
XMlow_follow vdd vref low_src vss sg13_hv_nmos w=40u l=2u ng=8 ; as the detector's replica follower
XRlow low_src rep_low vss rhigh w=0.5u l=421u                   ; 1.25M, 0.25 V at 200 nA
XMlow_sink rep_low ib vss vss sg13_hv_nmos w=2u l=4u ng=2       ; two units, 200 nA as in the replica
XClow rep_low vss cap_cmim w=26u l=26u                          ; 1 pF against kickback

* Boost the start. While pk sits more than about 0.25 V below rep, that is
* while the sine is well under 400 mV, draw 130 nA out of zero, which holds
* ctl 0.27 V higher. The integrator's own level then lies below the locked
* level at every corner. The boost fades as the sine passes 150 to 250 mV,
* before the growth of the fast corner can carry it past 400 mV, and is off
* at lock, where it adds no loop gain.
XMboost_pk boost_mirror pk boost_src_pk vdd sg13_hv_pmos w=20u l=5u ng=4 ; weak inversion
XMboost_low vss rep_low boost_src_low vdd sg13_hv_pmos w=20u l=5u ng=4   ; matched to XMboost_pk
XRbp boost_tail boost_src_pk vss rhigh w=0.5u l=338u   ; 1 MOhm widens the fade, which sets its loop gain
XRbl boost_tail boost_src_low vss rhigh w=0.5u l=338u  ; matched to XRbp
XMboost_load boost_mirror boost_mirror vss vss sg13_hv_nmos w=2u l=4u  ; small gate, settles within 1 us of en
XMboost_out zero boost_mirror vss vss sg13_hv_nmos w=2u l=4u            ; matched to XMboost_load

* Discharge pk while en is low. Without it pk starts near 1.3 V and droops
* for about 100 us, so the two paths above would not see how small the sine is.
XMpk_reset vss en pk pk sg13_hv_pmos w=0.5u l=4u                ; well on pk, so it stops a threshold above vss

* Preset the integrator's state while en is low. zero is tied to 0.8 V while
* the core's preset holds ctl and vg at 1.21 V. After en the boost and the
* proportional path draw current through Rz, so ctl starts near 1.15 V while
* the integrator's own level lies below the locked level at every corner.
XRst1 vref st1 vss rhigh w=1u l=70u ; 104k unit, 2.3M in all, 8/22 of vref at the tap
XRst2 st1 st2 vss rhigh w=1u l=70u ; ratio unit
XRst3 st2 st3 vss rhigh w=1u l=70u ; ratio unit
XRst4 st3 st4 vss rhigh w=1u l=70u ; ratio unit
XRst5 st4 st5 vss rhigh w=1u l=70u ; ratio unit
XRst6 st5 st6 vss rhigh w=1u l=70u ; ratio unit
XRst7 st6 st7 vss rhigh w=1u l=70u ; ratio unit
XRst8 st7 st8 vss rhigh w=1u l=70u ; ratio unit
XRst9 st8 st9 vss rhigh w=1u l=70u ; ratio unit
XRst10 st9 st10 vss rhigh w=1u l=70u ; ratio unit
XRst11 st10 st11 vss rhigh w=1u l=70u ; ratio unit
XRst12 st11 st12 vss rhigh w=1u l=70u ; ratio unit
XRst13 st12 st13 vss rhigh w=1u l=70u ; ratio unit
XRst14 st13 start_tap vss rhigh w=1u l=70u ; ratio unit
XRst15 start_tap st15 vss rhigh w=1u l=70u ; ratio unit
XRst16 st15 st16 vss rhigh w=1u l=70u ; ratio unit
XRst17 st16 st17 vss rhigh w=1u l=70u ; ratio unit
XRst18 st17 st18 vss rhigh w=1u l=70u ; ratio unit
XRst19 st18 st19 vss rhigh w=1u l=70u ; ratio unit
XRst20 st19 st20 vss rhigh w=1u l=70u ; ratio unit
XRst21 st20 st21 vss rhigh w=1u l=70u ; ratio unit
XRst22 st21 vss vss rhigh w=1u l=70u ; ratio unit
XMstart_n idle en vss vss sg13_hv_nmos w=1u l=0.45u       ; minimum logic
XMstart_p idle en vdd vdd sg13_hv_pmos w=2u l=0.4u        ; twice the NMOS for a centred threshold
XMstart_sw zero idle start_tap vss sg13_hv_nmos w=1u l=0.45u ; passes 0.8 V with 2.5 V of drive

* Wire-load estimates
Cw_prop_tail prop_tail vss 5f
Cw_prop_src_pk prop_src_pk vss 5f
Cw_prop_src_rep prop_src_rep vss 5f
Cw_prop_mirror prop_mirror vss 5f
Cw_prop_bias prop_bias vss 5f
Cw_boost_bias boost_bias vss 5f
Cw_boost_tail boost_tail vss 5f
Cw_boost_mirror boost_mirror vss 5f
Cw_rep_low rep_low vss 10f
Cw_low_src low_src vss 5f
Cw_start_tap start_tap vss 10f
Cw_idle idle vss 5f
.ends integrator

* The feedback network is a subcircuit of its own, so that the stability
* testbench can break the loop between the OTA output and this network.
.subckt integrator_feedback ctl vg vss zero

* Integrate on 16 pF. The top plates sit on zero, which the OTA drives
* through Rz. In mismatch runs each top plate drew about 0.12 nA through the
* simulator's gmin, and on vg that current moved the loop's balance.
XCint1 zero vg cap_cmim w=73u l=73u   ; 8 pF, just under the 5625 um2 device limit
XCint2 zero vg cap_cmim w=73u l=73u   ; 8 pF

* Place the zero near 4.9 kHz
XRz1 ctl z1 vss rppd w=0.5u l=200u ; 102k segment, 20 in series give 2.04M for kp
XRz2 z1 z2 vss rppd w=0.5u l=200u ; same segment
XRz3 z2 z3 vss rppd w=0.5u l=200u ; same segment
XRz4 z3 z4 vss rppd w=0.5u l=200u ; same segment
XRz5 z4 z5 vss rppd w=0.5u l=200u ; same segment
XRz6 z5 z6 vss rppd w=0.5u l=200u ; same segment
XRz7 z6 z7 vss rppd w=0.5u l=200u ; same segment
XRz8 z7 z8 vss rppd w=0.5u l=200u ; same segment
XRz9 z8 z9 vss rppd w=0.5u l=200u ; same segment
XRz10 z9 z10 vss rppd w=0.5u l=200u ; same segment
XRz11 z10 z11 vss rppd w=0.5u l=200u ; same segment
XRz12 z11 z12 vss rppd w=0.5u l=200u ; same segment
XRz13 z12 z13 vss rppd w=0.5u l=200u ; same segment
XRz14 z13 z14 vss rppd w=0.5u l=200u ; same segment
XRz15 z14 z15 vss rppd w=0.5u l=200u ; same segment
XRz16 z15 z16 vss rppd w=0.5u l=200u ; same segment
XRz17 z16 z17 vss rppd w=0.5u l=200u ; same segment
XRz18 z17 z18 vss rppd w=0.5u l=200u ; same segment
XRz19 z18 z19 vss rppd w=0.5u l=200u ; same segment
XRz20 z19 zero vss rppd w=0.5u l=200u ; same segment

* Bypass the zero resistor at high frequency, so that the capacitance at vg
* adds no pole inside the OTA loop
XCz ctl zero cap_cmim w=26u l=26u     ; about 1 pF, pole near 80 kHz, far above the 2 kHz crossover

* Wire-load estimate
Cw_zero zero vss 20f
.ends integrator_feedback

.subckt integrator_core vdd vss pk rep pkn repn en vref drive vg fast ib

* Mirror ib, 100 nA per unit of 1u/4u
XMbias ib ib vss vss sg13_hv_nmos w=10u l=4u ng=10        ; ten units take the 1 uA of ib
XMtail tail ib vss vss sg13_hv_nmos w=4u l=4u ng=4        ; 0.4 uA sets the OTA bandwidth
XMsink drive ib vss vss sg13_hv_nmos w=15u l=4u ng=15     ; 1.5 uA pulls ctl down to 0.5 V against the attenuator
XMcmp_tail cmp_tail ib vss vss sg13_hv_nmos w=1u l=4u ng=1 ; 100 nA, fast enough for the fast-attack comparator
XMcmp_sink attack ib vss vss sg13_hv_nmos w=1u l=4u ng=1  ; 100 nA, matched to the comparator's gain stage
XMfeed pbias ib vss vss sg13_hv_nmos w=1u l=8u ng=1       ; half a unit, 50 nA into the PMOS diode
XMshift_sink pkn_low ib vss vss sg13_hv_nmos w=1u l=4u ng=1   ; 100 nA through the trough level shift
XMrshift_sink repn_low ib vss vss sg13_hv_nmos w=1u l=4u ng=1 ; matched to XMshift_sink

* Mirror 50 nA into the PMOS references
XMpdiode pbias pbias vdd vdd sg13_hv_pmos w=8u l=2u ng=8   ; W/L 4, reference for the ratios below
XMgm_tail gm_tail pbias vdd vdd sg13_hv_pmos w=1u l=2u     ; W/L 0.5, 6.25 nA, half the PI slew of 0.8 V/ms into 16 pF
XMgm_tail_n gm_tail_n pbias vdd vdd sg13_hv_pmos w=1u l=2u ; matched to XMgm_tail, the other half
XMpullup vlow pbias vdd vdd sg13_hv_pmos w=8u l=2u ng=8    ; 50 nA, weak against the vref detector
XMattack_src attack_src pbias vdd vdd sg13_hv_pmos w=16u l=2u ng=16 ; W/L 8, 100 nA, eight times the PI slew

* Convert (pk - pkn) - (rep - repn) to current, 75 nS in all. Each pair runs
* at 6.25 nA with 16 MOhm on each side, so that each takes half of the 75 nS
* and the 0.8 V/ms PI slew, and the amplitude error reaches vg through both.
* The trough pair sees pkn and repn shifted down by matched NMOS followers,
* because a PMOS pair with its gates near 2 V has no headroom under 3.0 V at slow.
XMgm_pk gm_mirror pk src_pk vdd sg13_hv_pmos w=20u l=5u ng=4     ; large area for offset, deep weak inversion
XMgm_rep vg rep src_rep vdd sg13_hv_pmos w=20u l=5u ng=4         ; matched to XMgm_pk
XMgm_pkn vg pkn_low src_pkn vdd sg13_hv_pmos w=20u l=5u ng=4     ; matched to XMgm_pk, signs crossed into the mirror
XMgm_repn gm_mirror repn_low src_repn vdd sg13_hv_pmos w=20u l=5u ng=4 ; matched to XMgm_pk
XMgm_load gm_mirror gm_mirror vss vss sg13_hv_nmos w=10u l=30u   ; 300 um2 for a 2% mirror at 6 nA
XMgm_out vg gm_mirror vss vss sg13_hv_nmos w=10u l=30u           ; matched to XMgm_load
XMshift_pkn vdd pkn pkn_low vss sg13_hv_nmos w=40u l=2u ng=8     ; area for matching, as the replica followers
XMshift_repn vdd repn repn_low vss sg13_hv_nmos w=40u l=2u ng=8  ; matched to XMshift_pkn

* Hold the tails at vdd while en is low. 6.25 nA alone took about 0.4 ms to
* charge the degeneration's capacitance to the operating point, and from vdd
* the pairs pull the tails down within the preset. Gated by the preset instead,
* the switches defeated gmin and source stepping in the stability bench.
XMtail_up gm_tail en vdd vdd sg13_hv_pmos w=1u l=0.4u            ; minimum, its leakage only adds to the tail
XMtail_up_n gm_tail_n en vdd vdd sg13_hv_pmos w=1u l=0.4u        ; matched to XMtail_up
XRdp1 gm_tail dp1 vss rhigh w=0.5u l=676u ; 2 MOhm segment, eight give 16 MOhm
XRdp2 dp1 dp2 vss rhigh w=0.5u l=676u ; same segment
XRdp3 dp2 dp3 vss rhigh w=0.5u l=676u ; same segment
XRdp4 dp3 dp4 vss rhigh w=0.5u l=676u ; same segment
XRdp5 dp4 dp5 vss rhigh w=0.5u l=676u ; same segment
XRdp6 dp5 dp6 vss rhigh w=0.5u l=676u ; same segment
XRdp7 dp6 dp7 vss rhigh w=0.5u l=676u ; same segment
XRdp8 dp7 src_pk vss rhigh w=0.5u l=676u ; same segment
XRdr1 gm_tail dr1 vss rhigh w=0.5u l=676u ; 2 MOhm segment, eight give 16 MOhm
XRdr2 dr1 dr2 vss rhigh w=0.5u l=676u ; same segment
XRdr3 dr2 dr3 vss rhigh w=0.5u l=676u ; same segment
XRdr4 dr3 dr4 vss rhigh w=0.5u l=676u ; same segment
XRdr5 dr4 dr5 vss rhigh w=0.5u l=676u ; same segment
XRdr6 dr5 dr6 vss rhigh w=0.5u l=676u ; same segment
XRdr7 dr6 dr7 vss rhigh w=0.5u l=676u ; same segment
XRdr8 dr7 src_rep vss rhigh w=0.5u l=676u ; same segment
XRdn1 gm_tail_n dn1 vss rhigh w=0.5u l=676u ; 2 MOhm segment, eight give 16 MOhm
XRdn2 dn1 dn2 vss rhigh w=0.5u l=676u ; same segment
XRdn3 dn2 dn3 vss rhigh w=0.5u l=676u ; same segment
XRdn4 dn3 dn4 vss rhigh w=0.5u l=676u ; same segment
XRdn5 dn4 dn5 vss rhigh w=0.5u l=676u ; same segment
XRdn6 dn5 dn6 vss rhigh w=0.5u l=676u ; same segment
XRdn7 dn6 dn7 vss rhigh w=0.5u l=676u ; same segment
XRdn8 dn7 src_pkn vss rhigh w=0.5u l=676u ; same segment
XRdrn1 gm_tail_n drn1 vss rhigh w=0.5u l=676u ; 2 MOhm segment, eight give 16 MOhm
XRdrn2 drn1 drn2 vss rhigh w=0.5u l=676u ; same segment
XRdrn3 drn2 drn3 vss rhigh w=0.5u l=676u ; same segment
XRdrn4 drn3 drn4 vss rhigh w=0.5u l=676u ; same segment
XRdrn5 drn4 drn5 vss rhigh w=0.5u l=676u ; same segment
XRdrn6 drn5 drn6 vss rhigh w=0.5u l=676u ; same segment
XRdrn7 drn6 drn7 vss rhigh w=0.5u l=676u ; same segment
XRdrn8 drn7 src_repn vss rhigh w=0.5u l=676u ; same segment

* Divide vref by 12/22 for the 1.2 V reference
XRcm1 vref cm1 vss rhigh w=1u l=70u ; 104k unit, 2.3M in all keeps vref's load near 1 uA
XRcm2 cm1 cm2 vss rhigh w=1u l=70u ; ratio unit
XRcm3 cm2 cm3 vss rhigh w=1u l=70u ; ratio unit
XRcm4 cm3 cm4 vss rhigh w=1u l=70u ; ratio unit
XRcm5 cm4 cm5 vss rhigh w=1u l=70u ; ratio unit
XRcm6 cm5 cm6 vss rhigh w=1u l=70u ; ratio unit
XRcm7 cm6 cm7 vss rhigh w=1u l=70u ; ratio unit
XRcm8 cm7 cm8 vss rhigh w=1u l=70u ; ratio unit
XRcm9 cm8 cm9 vss rhigh w=1u l=70u ; ratio unit
XRcm10 cm9 vcm vss rhigh w=1u l=70u ; ratio unit
XRcm11 vcm cm11 vss rhigh w=1u l=70u ; ratio unit
XRcm12 cm11 cm12 vss rhigh w=1u l=70u ; ratio unit
XRcm13 cm12 cm13 vss rhigh w=1u l=70u ; ratio unit
XRcm14 cm13 cm14 vss rhigh w=1u l=70u ; ratio unit
XRcm15 cm14 cm15 vss rhigh w=1u l=70u ; ratio unit
XRcm16 cm15 cm16 vss rhigh w=1u l=70u ; ratio unit
XRcm17 cm16 cm17 vss rhigh w=1u l=70u ; ratio unit
XRcm18 cm17 cm18 vss rhigh w=1u l=70u ; ratio unit
XRcm19 cm18 cm19 vss rhigh w=1u l=70u ; ratio unit
XRcm20 cm19 cm20 vss rhigh w=1u l=70u ; ratio unit
XRcm21 cm20 cm21 vss rhigh w=1u l=70u ; ratio unit
XRcm22 cm21 vss vss rhigh w=1u l=70u ; ratio unit
XCcm vcm vss cap_cmim w=26u l=26u      ; 1 pF against kickback on the 0.5M source

* Amplify in the first OTA stage
XMin_neg first_mirror vg tail vss sg13_hv_nmos w=8u l=2u ng=2   ; inverting input, area for matching
XMin_pos first vcm tail vss sg13_hv_nmos w=8u l=2u ng=2         ; non-inverting input, matched
XMload_a first_mirror first_mirror vdd vdd sg13_hv_pmos w=4u l=2u ; mirror load, long for gain
XMload_b first first_mirror vdd vdd sg13_hv_pmos w=4u l=2u      ; mirror load, matched

* Drive ctl from the output stage
XMout drive first vdd vdd sg13_hv_pmos w=36u l=0.8u ng=4        ; sources 1.5 uA plus up to 5 uA into the attenuator
XCc first miller cap_cmim w=37u l=37u                           ; 2 pF sets the OTA crossover near 250 kHz
XRc miller drive vss rppd w=0.5u l=77u                          ; 39k, about 1/gm of XMout

* Hold the output stage off while en is low and ib is zero
XMoff first en vdd vdd sg13_hv_pmos w=1u l=0.4u                 ; minimum, only holds a gate

* Detect vref, so that a late vref keeps the preset instead of winding up
XMdetect vlow vcm vss vss sg13_hv_nmos w=2u l=2u                ; overpowers the 50 nA pull-up once vcm passes Vt

* Combine en and the vref detector
XMen_n en_b en vss vss sg13_hv_nmos w=1u l=0.45u                ; minimum logic
XMen_p en_b en vdd vdd sg13_hv_pmos w=2u l=0.4u                 ; twice the NMOS for a centred threshold
XMrun_p1 run_mid vlow vdd vdd sg13_hv_pmos w=2u l=0.4u          ; NOR series pull-up, minimum logic
XMrun_p2 run en_b run_mid vdd sg13_hv_pmos w=2u l=0.4u          ; NOR series pull-up, minimum logic
XMrun_n1 run vlow vss vss sg13_hv_nmos w=1u l=0.45u             ; NOR pull-down, minimum logic
XMrun_n2 run en_b vss vss sg13_hv_nmos w=1u l=0.45u             ; NOR pull-down, minimum logic

* Release the preset about 20 us after run, once the bias and the OTA have
* settled. preset rises at once but falls only through a 100 nA sink.
XMpreset_p preset run vdd vdd sg13_hv_pmos w=2u l=0.4u          ; fast rise when en falls
XMpreset_n preset run preset_slow vss sg13_hv_nmos w=1u l=0.45u ; minimum, the sink below sets the rate
XMpreset_sink preset_slow ib vss vss sg13_hv_nmos w=1u l=4u     ; one 100 nA unit
XCpreset preset vss cap_cmim w=26u l=26u                        ; 1 pF, 0.1 V/us with the sink
XMreleased_n released preset vss vss sg13_hv_nmos w=1u l=0.45u  ; minimum logic
XMreleased_p released preset vdd vdd sg13_hv_pmos w=2u l=0.4u   ; twice the NMOS for a centred threshold

* Divide vref by 0.55 for the preset, only while preset is asserted. It holds
* ctl and vg at vcm while the OTA is off, and the integrator's state is
* preset on zero beside it.
XRps1 vref ps1 vss rppd w=1u l=21u ; 5.5k unit, 109k in all keeps the tap stiff against 500k
XRps2 ps1 ps2 vss rppd w=1u l=21u ; ratio unit
XRps3 ps2 ps3 vss rppd w=1u l=21u ; ratio unit
XRps4 ps3 ps4 vss rppd w=1u l=21u ; ratio unit
XRps5 ps4 ps5 vss rppd w=1u l=21u ; ratio unit
XRps6 ps5 ps6 vss rppd w=1u l=21u ; ratio unit
XRps7 ps6 ps7 vss rppd w=1u l=21u ; ratio unit
XRps8 ps7 ps8 vss rppd w=1u l=21u ; ratio unit
XRps9 ps8 preset_tap vss rppd w=1u l=21u ; ratio unit
XRps10 preset_tap ps10 vss rppd w=1u l=21u ; ratio unit
XRps11 ps10 ps11 vss rppd w=1u l=21u ; ratio unit
XRps12 ps11 ps12 vss rppd w=1u l=21u ; ratio unit
XRps13 ps12 ps13 vss rppd w=1u l=21u ; ratio unit
XRps14 ps13 ps14 vss rppd w=1u l=21u ; ratio unit
XRps15 ps14 ps15 vss rppd w=1u l=21u ; ratio unit
XRps16 ps15 ps16 vss rppd w=1u l=21u ; ratio unit
XRps17 ps16 ps17 vss rppd w=1u l=21u ; ratio unit
XRps18 ps17 ps18 vss rppd w=1u l=21u ; ratio unit
XRps19 ps18 ps19 vss rppd w=1u l=21u ; ratio unit
XRps20 ps19 preset_foot vss rppd w=1u l=21u ; ratio unit
XMps_foot preset_foot preset vss vss sg13_hv_nmos w=10u l=0.45u ; about 200 Ohm, 0.3% of the lower leg

* Preset ctl and vg. The OTA follows vcm through the vg switch while it is
* powered, and the divider holds ctl while it is not. vg takes the tap, not
* drive, because a switch from the OTA's output to its input made the
* operating point's stepping fail where the preset lets go.
XMpctl_n drive preset preset_tap vss sg13_hv_nmos w=4u l=0.45u  ; about 2k with the PMOS, 5 mV under the load
XMpctl_p drive released preset_tap vdd sg13_hv_pmos w=8u l=0.4u ; twice the NMOS for a flat on-resistance
XMpvg vg preset preset_tap vss sg13_hv_nmos w=0.5u l=0.45u      ; small, because its leakage lands on vg; passes 1.2 V alone

* Compare pk with rep + n Ut ln 16, about 100 mV. The trip sits well above a
* normal start-up overshoot, so that fast attack acts only on a clipping sine.
XMcmp_pk cmp_out pk cmp_tail vss sg13_hv_nmos w=2u l=2u ng=1    ; one unit
XMcmp_rep cmp_mirror rep cmp_tail vss sg13_hv_nmos w=32u l=2u ng=16 ; sixteen units set the trip offset
XMcmp_load_a cmp_mirror cmp_mirror vdd vdd sg13_hv_pmos w=2u l=2u ; mirror load
XMcmp_load_b cmp_out cmp_mirror vdd vdd sg13_hv_pmos w=2u l=2u  ; mirror load, matched
XMcmp_gain attack cmp_out vdd vdd sg13_hv_pmos w=4u l=2u        ; twice the load against 100 nA, trips near balance

* Gate fast with the preset
XMnand_p1 fast_b attack vdd vdd sg13_hv_pmos w=2u l=0.4u        ; NAND, minimum logic
XMnand_p2 fast_b released vdd vdd sg13_hv_pmos w=2u l=0.4u      ; NAND, minimum logic
XMnand_n1 fast_b attack nand_mid vss sg13_hv_nmos w=2u l=0.45u  ; NAND series, doubled for the stack
XMnand_n2 nand_mid released vss vss sg13_hv_nmos w=2u l=0.45u   ; NAND series, doubled for the stack
XMfast_n fast fast_b vss vss sg13_hv_nmos w=2u l=0.45u          ; drives the wire to the peak detector
XMfast_p fast fast_b vdd vdd sg13_hv_pmos w=4u l=0.4u           ; drives the wire to the peak detector

* Discharge into the virtual ground during fast attack
XMattack_sw vg fast_b attack_src vdd sg13_hv_pmos w=0.5u l=4u   ; long, because its off leakage at 125 C lands on vg

* Clamp ctl a threshold above cm2 (2.0 V), 2.55 V at fast and 2.75 V at tt,
* by feeding current into vg, so that the integrator holds ctl just above the
* top of the gm range and does not wind up. The well sits on vdd, because on
* ctl the drain junction would open once vg stands above ctl.
XMclamp vg cm2 drive vdd sg13_hv_pmos w=1u l=2u                ; weak inversion, off by 1.2 V at lock

* Wire-load estimates
Cw_vg vg vss 10f
Cw_vcm vcm vss 10f
Cw_first first vss 5f
Cw_tail tail vss 5f
Cw_ib ib vss 10f
Cw_pbias pbias vss 5f
Cw_gm_tail gm_tail vss 5f
Cw_src_pk src_pk vss 5f
Cw_src_rep src_rep vss 5f
Cw_gm_mirror gm_mirror vss 5f
Cw_gm_tail_n gm_tail_n vss 5f
Cw_src_pkn src_pkn vss 5f
Cw_src_repn src_repn vss 5f
Cw_pkn_low pkn_low vss 5f
Cw_repn_low repn_low vss 5f
Cw_cmp_out cmp_out vss 5f
Cw_attack attack vss 5f
Cw_attack_src attack_src vss 3f
Cw_vlow vlow vss 5f
Cw_preset preset vss 10f
Cw_run run vss 5f
Cw_released released vss 10f
Cw_fast fast vss 20f
Cw_preset_tap preset_tap vss 10f
.ends integrator_core
