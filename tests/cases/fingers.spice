* fingers of four transistors, wiring and kit passives
.subckt pair vdd vss a b out
X1 out a tail vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X2 tail a out vss sg13_hv_nmos ad=3p pd=8u as=4p ps=10u w=2u l=1u pre_layout=0
X3 out a tail vss sg13_hv_nmos ad=1p pd=4u
+ as=2p ps=6u w=2u l=1u pre_layout=0
X4 out a tail vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=2u pre_layout=0
X5 out b tail vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X6 out a tail vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=4u l=1u pre_layout=0
X7 out out vdd vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=5u l=0.4u pre_layout=0
X8 vdd out out vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=5u l=0.4u pre_layout=0
X9 a b vss rppd l=20u w=1u b=0
X10 out vss cap_cmim l=10u w=10u
Cw0 out tail 1.5e-15
Cw1 tail out 2.5e-15
Cw2 out vss 3f
Rfloat0 tail 0 1e15
.ends pair
