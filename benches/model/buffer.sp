model parameters of the buffer: gain, lag, input and output at f0
.include ../../circuits/buffer.spice
.include ../../circuits/trim_bank.spice

.param vdd=3.3 code=22

* supply, bias and vmid as in the core
Vdd vdd 0 {vdd}
Iib 0 ib 5u
Rib ib 0 10Meg
Vmids vmids 0 1.8
Rmid vmids vmid 160k

* z driven through 100 Ohm, so that the drive current gives the input capacitance
Vz zs 0 dc 1.8 ac 1
Rz zs z 100
Xbuf vdd 0 z vmid vmid out ib buffer

* output load: sensor, trim bank at the code with n held, test current
Cload out 0 10p
Rload out 0 100k
Xtrim vdd 0 n out t0 t1 t2 t3 t4 t5 trim_bank
Vn n 0 1.8
Vt0 t0 0 {vdd*(code - 2*floor(code/2))}
Vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vt3 t3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vt4 t4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vt5 t5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Iout 0 out dc 0 ac 0

.control
set noaskquit
save zs z out vmid
op

* closed-loop response from z, taken against vmid
ac dec 40 1k 1G
let response = (v(out) - v(vmid))/(v(z) - v(vmid))
let response_db = db(response)
let response_mag = mag(response)
let response_deg = 180/pi*cph(response)
let input_cap = imag((v(zs) - v(z))/100/v(z))/(2*pi*frequency)
meas ac fb when response_db=-3
meas ac gain find response_mag at=100k
meas ac phase find response_deg at=100k
meas ac cz find input_cap at=100k
echo "fb = $&fb"
echo "gain = $&gain"
echo "phase = $&phase"
echo "cz = $&cz"

* output resistance from a test current
alter Vz acmag=0
alter Iout acmag=1
ac lin 1 100k 100k
let rout = real(v(out))
echo "rout = $&rout"
quit
.endc
.end
