* Bias current distribution

.subckt bias vdd vss ibias en ib_gm ib_buf ib_pk ib_int ib_cmp ready

* Input low-voltage cascode diode
* The 35k drop puts about 0.35 V across the bottom device and keeps the
* ibias pin near 1.1 V, so the 10 MOhm beside the host source leaks only 1%.
XRIN ibias nb vss rppd w=0.5u l=67u ; 35k at 10 uA
XMNCI nb ibias nci vss sg13_hv_nmos w=10u l=2u ng=5 ; five 2 uA units
XMNBI nci nb vss vss sg13_hv_nmos w=10u l=2u ng=5 ; five 2 uA units, W/L 1 for matching

* NMOS mirror into the PMOS reference
XMNBO nco nb vss vss sg13_hv_nmos w=2u l=2u ; one unit, 2 uA
XMNCO nsw ibias nco vss sg13_hv_nmos w=2u l=2u ; one unit
XMNSW pc en nsw vss sg13_hv_nmos w=4u l=0.45u ; wide so the drop is a few mV

* PMOS low-voltage cascode reference
* The 150k drop puts about 0.3 V across every PMOS mirror device.
XRP pg pc vss rppd w=0.5u l=288u ; 150k at 2 uA
XMPBR pdr pg vdd vdd sg13_hv_pmos w=8u l=4u ng=2 ; two 1 uA units, W/L 1 for matching
XMPCR pg pc pdr pdr sg13_hv_pmos w=8u l=1u ng=2 ; short cascode, less gate charge at enable

* Gate pull-ups while en is low
* Both lines are cut so every output is off through two stacked devices.
XMPOFFG pg en vdd vdd sg13_hv_pmos w=1u l=0.4u ; minimum, only charges the gate line
XMPOFFC pc en vdd vdd sg13_hv_pmos w=1u l=0.4u ; minimum

* Output ib_gm, passed only once ready is high
* The transconductor stays off while out charges to its DC level, so the step
* at enable decays in the passive network instead of exciting the oscillation.
XMPBG pdg pg vdd vdd sg13_hv_pmos w=20u l=4u ng=5 ; five units, 5 uA
XMPCG gm_on pc pdg pdg sg13_hv_pmos w=20u l=1u ng=5 ; five units
XMPSG ib_gm ready_n gm_on vdd sg13_hv_pmos w=2u l=0.4u ; small against charge injection, 25 mV drop
XMPDG dump ready gm_on vdd sg13_hv_pmos w=2u l=0.4u ; matched to XMPSG

* Dump ib_gm until ready into a diode like the transconductor's input, so that
* gm_on and the shared gate lines see no step when the current moves over
XMNDG dump dump vss vss sg13_hv_nmos w=10u l=2u ng=5 ; as the transconductor's input diode
XCGM gm_on vss cap_cmim w=18u l=18u ; 0.5 pF holds gm_on while both switches are off at the edge

* Output ib_buf
XMPBB pdb pg vdd vdd sg13_hv_pmos w=20u l=4u ng=5 ; five units, 5 uA
XMPCB ib_buf pc pdb pdb sg13_hv_pmos w=20u l=1u ng=5 ; five units

* Output ib_pk
XMPBP pdp pg vdd vdd sg13_hv_pmos w=4u l=4u ; one unit, 1 uA
XMPCP ib_pk pc pdp pdp sg13_hv_pmos w=4u l=1u ; one unit

* Output ib_int
XMPBI pdi pg vdd vdd sg13_hv_pmos w=4u l=4u ; one unit, 1 uA
XMPCI ib_int pc pdi pdi sg13_hv_pmos w=4u l=1u ; one unit

* Output ib_cmp
XMPBC pdc pg vdd vdd sg13_hv_pmos w=8u l=4u ng=2 ; two units, 2 uA
XMPCC ib_cmp pc pdc pdc sg13_hv_pmos w=8u l=1u ng=2 ; two units

* Hold every cascode's source at vdd while en is low. Left alone they leak to
* ground, and at enable they charged by 2.8 V within 0.3 us, pulled the outputs
* 34 mV below ground through the cascodes and overshot by 0.2 V; now they move
* only by the 0.3 V across the mirror devices. Off, they draw nothing, because
* pg and pc are at vdd then.
XMPHR pdr en vdd vdd sg13_hv_pmos w=1u l=0.4u ; minimum, holds a node only
XMPHG pdg en vdd vdd sg13_hv_pmos w=1u l=0.4u ; minimum
XMPHB pdb en vdd vdd sg13_hv_pmos w=1u l=0.4u ; minimum
XMPHP pdp en vdd vdd sg13_hv_pmos w=1u l=0.4u ; minimum
XMPHI pdi en vdd vdd sg13_hv_pmos w=1u l=0.4u ; minimum
XMPHC pdc en vdd vdd sg13_hv_pmos w=1u l=0.4u ; minimum

* Delay ready by about 22 us after en
* An RC from vdd, not a current source, so that ramp has a DC path of its own
* and the operating point's stepping does not lose it.
XMPRAMP ramp_top en_b vdd vdd sg13_hv_pmos w=1u l=0.4u ; minimum, carries under 1 uA
XRRAMP1 ramp_top ramp_mid vss rhigh w=0.5u l=676u ; 2 MOhm segment, two give 4 MOhm
XRRAMP2 ramp_mid ramp vss rhigh w=0.5u l=676u ; same segment
XCRAMP ramp vss cap_cmim w=73u l=73u ; 8 pF, 32 us with the 4 MOhm, half of vdd at 22 us
XMRAMP_RST ramp en_b vss vss sg13_hv_nmos w=1u l=0.45u ; empties the ramp while en is low
XMEN_N en_b en vss vss sg13_hv_nmos w=1u l=0.45u ; minimum logic
XMEN_P en_b en vdd vdd sg13_hv_pmos w=2u l=0.4u ; twice the NMOS for a centred threshold

* Square the ramp
* The first inverter is long, so that its crossing current stays small while
* the ramp passes its threshold slowly.
XMRDY_N1 ready_b ramp vss vss sg13_hv_nmos w=1u l=4u ; long, limits the crossing current
XMRDY_P1 ready_b ramp vdd vdd sg13_hv_pmos w=2u l=4u ; long, twice the NMOS
XMRDY_N2 ready ready_b vss vss sg13_hv_nmos w=1u l=0.45u ; minimum logic
XMRDY_P2 ready ready_b vdd vdd sg13_hv_pmos w=2u l=0.4u ; twice the NMOS
XMRDY_N3 ready_n ready vss vss sg13_hv_nmos w=1u l=0.45u ; sharp copy of ready_b for the switch
XMRDY_P3 ready_n ready vdd vdd sg13_hv_pmos w=2u l=0.4u ; twice the NMOS

* Wire-load estimates
CWNB nb vss 10f
CWPG pg vss 20f
CWPC pc vss 20f
CWGM gm_on vss 5f
CWRAMP ramp vss 5f
CWRAMPT ramp_top vss 5f
CWRDYB ready_b vss 5f
CWRDY ready vss 15f
CWRDYN ready_n vss 5f
CWDUMP dump vss 5f
CWENB en_b vss 5f
CWIB ibias vss 10f

.ends bias
