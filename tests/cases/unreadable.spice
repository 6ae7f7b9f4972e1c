* a line that no reader knows
.subckt bad a b
X1 a b a a sg13_hv_nmos w=1u l=1u
L1 a b 1n
.ends bad
