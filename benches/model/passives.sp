model parameters of R1 and the capacitors: one unit of each as drawn in the core
* R1a is two and R1b nine of the rppd unit, C1 and C2 four cap_cmim units each

Vr r 0 dc 1.8 ac 0
Xunit r rm 0 rppd w=1u l=190u
Vrm rm 0 dc 1.79

Vc c 0 dc 0 ac 1
Xcap c 0 cap_cmim w=57.7u l=57.7u

.control
set noaskquit
op
let r_unit = 0.01/abs(i(Vr))
echo "r_unit = $&r_unit"
ac lin 1 100k 100k
let c_unit = imag(-i(Vc))/(2*pi*frequency)
echo "c_unit = $&c_unit"
quit
.endc
.end
