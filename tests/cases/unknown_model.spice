* a device of no known model
.subckt bad a b
X1 a b a a mystery w=1u l=1u
.ends bad
