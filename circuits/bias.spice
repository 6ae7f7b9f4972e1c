* Bias current distribution

.subckt bias vdd vss ibias en ib_gm ib_buf ib_pk ib_int ib_cmp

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

* Output ib_gm
XMPBG pdg pg vdd vdd sg13_hv_pmos w=20u l=4u ng=5 ; five units, 5 uA
XMPCG ib_gm pc pdg pdg sg13_hv_pmos w=20u l=1u ng=5 ; five units

* Output ib_buf from a reference of its own that en does not switch
* The buffer then holds out at z's DC level while en is low, so the sine
* grows from a small start instead of from 0 V.
XMNBB ncb nb vss vss sg13_hv_nmos w=2u l=2u ; one unit, 2 uA
XMNCB pcb ibias ncb vss sg13_hv_nmos w=2u l=2u ; one unit
XRPB pgb pcb vss rppd w=0.5u l=288u ; 150k at 2 uA, as XRP
XMPBRB pdrb pgb vdd vdd sg13_hv_pmos w=8u l=4u ng=2 ; two 1 uA units, as XMPBR
XMPCRB pgb pcb pdrb pdrb sg13_hv_pmos w=8u l=1u ng=2 ; as XMPCR
XMPBB pdb pgb vdd vdd sg13_hv_pmos w=20u l=4u ng=5 ; five units, 5 uA
XMPCB ib_buf pcb pdb pdb sg13_hv_pmos w=20u l=1u ng=5 ; five units

* Output ib_pk
XMPBP pdp pg vdd vdd sg13_hv_pmos w=4u l=4u ; one unit, 1 uA
XMPCP ib_pk pc pdp pdp sg13_hv_pmos w=4u l=1u ; one unit

* Output ib_int
XMPBI pdi pg vdd vdd sg13_hv_pmos w=4u l=4u ; one unit, 1 uA
XMPCI ib_int pc pdi pdi sg13_hv_pmos w=4u l=1u ; one unit

* Output ib_cmp
XMPBC pdc pg vdd vdd sg13_hv_pmos w=8u l=4u ng=2 ; two units, 2 uA
XMPCC ib_cmp pc pdc pdc sg13_hv_pmos w=8u l=1u ng=2 ; two units

* Wire-load estimates
CWNB nb vss 10f
CWPG pg vss 20f
CWPC pc vss 20f
CWPGB pgb vss 10f
CWPCB pcb vss 10f
CWIB ibias vss 10f

.ends bias
