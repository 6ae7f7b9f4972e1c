* VD-DIBA oscillator core
.subckt core vdd vss vref vctl ib_gm ib_buf t0 t1 t2 t3 t4 t5 out vmid

* VD-DIBA
Xgm vdd vss out n z vctl vmid ib_gm transconductor
Xbuf vdd vss z vmid vmid out ib_buf buffer

* R1 as a Thevenin pair from one 48.9 kOhm rppd unit, 2 up and 9 down: 80 kOhm at 0.818 vref
XR1a1 vref r1a vss rppd w=1u l=190u
XR1a2 r1a z vss rppd w=1u l=190u
XR1b1 z r1b1 vss rppd w=1u l=190u
XR1b2 r1b1 r1b2 vss rppd w=1u l=190u
XR1b3 r1b2 r1b3 vss rppd w=1u l=190u
XR1b4 r1b3 r1b4 vss rppd w=1u l=190u
XR1b5 r1b4 r1b5 vss rppd w=1u l=190u
XR1b6 r1b5 r1b6 vss rppd w=1u l=190u
XR1b7 r1b6 r1b7 vss rppd w=1u l=190u
XR1b8 r1b7 r1b8 vss rppd w=1u l=190u
XR1b9 r1b8 vss vss rppd w=1u l=190u

* C1 from z to n and C2 from n to vss, four 5 pF units each, bottom plates away from z
XC1a z n cap_cmim w=57.7u l=57.7u
XC1b z n cap_cmim w=57.7u l=57.7u
XC1c z n cap_cmim w=57.7u l=57.7u
XC1d z n cap_cmim w=57.7u l=57.7u
XC2a n vss cap_cmim w=57.7u l=57.7u
XC2b n vss cap_cmim w=57.7u l=57.7u
XC2c n vss cap_cmim w=57.7u l=57.7u
XC2d n vss cap_cmim w=57.7u l=57.7u

* R2, the trim bank from n to out
Xtrim vdd vss n out t0 t1 t2 t3 t4 t5 trim_bank

* vmid at R1's ratio from two units in series per step, 160 kOhm Thevenin, 2 uA from vref
XRm1 vref m1 vss rppd w=1u l=190u
XRm2 m1 m2 vss rppd w=1u l=190u
XRm3 m2 m3 vss rppd w=1u l=190u
XRm4 m3 vmid vss rppd w=1u l=190u
XRm5 vmid m5 vss rppd w=1u l=190u
XRm6 m5 m6 vss rppd w=1u l=190u
XRm7 m6 m7 vss rppd w=1u l=190u
XRm8 m7 m8 vss rppd w=1u l=190u
XRm9 m8 m9 vss rppd w=1u l=190u
XRm10 m9 m10 vss rppd w=1u l=190u
XRm11 m10 m11 vss rppd w=1u l=190u
XRm12 m11 m12 vss rppd w=1u l=190u
XRm13 m12 m13 vss rppd w=1u l=190u
XRm14 m13 m14 vss rppd w=1u l=190u
XRm15 m14 m15 vss rppd w=1u l=190u
XRm16 m15 m16 vss rppd w=1u l=190u
XRm17 m16 m17 vss rppd w=1u l=190u
XRm18 m17 m18 vss rppd w=1u l=190u
XRm19 m18 m19 vss rppd w=1u l=190u
XRm20 m19 m20 vss rppd w=1u l=190u
XRm21 m20 m21 vss rppd w=1u l=190u
XRm22 m21 vss vss rppd w=1u l=190u

* vmid filter against coupling from the input pairs, 10 us time constant
XCm vmid vss cap_cmim w=57.7u l=57.7u

* wire-load estimates
Cw_z z vss 20f
Cw_n n vss 25f
Cw_out out vss 40f
Cw_vmid vmid vss 30f
.ends core
