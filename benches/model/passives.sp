model parameters of R1, R2's unit and the capacitors: one unit of each as drawn in the core
* R1a is two and R1b nine of the rppd unit, C1 and C2 four cap_cmim units each

Vr r 0 dc 1.8 ac 0
Xunit r rm 0 rppd w=1u l=190u
Vrm rm 0 dc 1.79

Vc c 0 dc 0 ac 1
Xcap c 0 cap_cmim w=57.7u l=57.7u

* R1 pair as in the core, with vref and vss held, for the rppd capacitance that it hangs on z
Vz z 0 dc 1.8 ac 0
Vref vref 0 dc 2.2
XR1a1 vref r1a 0 rppd w=1u l=190u
XR1a2 r1a z 0 rppd w=1u l=190u
XR1b1 z r1b1 0 rppd w=1u l=190u
XR1b2 r1b1 r1b2 0 rppd w=1u l=190u
XR1b3 r1b2 r1b3 0 rppd w=1u l=190u
XR1b4 r1b3 r1b4 0 rppd w=1u l=190u
XR1b5 r1b4 r1b5 0 rppd w=1u l=190u
XR1b6 r1b5 r1b6 0 rppd w=1u l=190u
XR1b7 r1b6 r1b7 0 rppd w=1u l=190u
XR1b8 r1b7 r1b8 0 rppd w=1u l=190u
XR1b9 r1b8 0 0 rppd w=1u l=190u

* trim bank unit: resistance, then its capacitance with both ends driven
Vtrim trim 0 dc 1.81 ac 0
Xtrim trim trimm 0 rppd w=1u l=5.9u
Vtrimm trimm 0 dc 1.8 ac 0

.control
set noaskquit
op
let r_unit = 0.01/abs(i(Vr))
echo "r_unit = $&r_unit"
let r_trim_unit = 0.01/abs(i(Vtrimm))
echo "r_trim_unit = $&r_trim_unit"
ac lin 1 100k 100k
let c_unit = imag(-i(Vc))/(2*pi*frequency)
echo "c_unit = $&c_unit"

* capacitance of R1 at z, then of one trim unit
alter Vc acmag=0
alter Vz acmag=1
ac lin 1 100k 100k
let c_r1 = imag(-i(Vz))/(2*pi*frequency)
echo "c_r1 = $&c_r1"
alter Vz acmag=0
alter Vtrim acmag=1
alter Vtrimm acmag=1
ac lin 1 100k 100k
let c_trim_unit = imag(-i(Vtrim) - i(Vtrimm))/(2*pi*frequency)
echo "c_trim_unit = $&c_trim_unit"
quit
.endc
.end
