model parameters from the drawn core: the buffer's response from z to out
* The extracted core exposes z and n only as probes, so the buffer is driven through R1
* from a signal on vref, and its response is taken as the ratio of out to z about vmid.

.param vdd=3.3 code=22 ctl=1.1

Vdd vdd 0 {vdd}
Iib_gm 0 ib_gm 5u
Iib_buf 0 ib_buf 5u
Rib_gm ib_gm 0 10Meg
Rib_buf ib_buf 0 10Meg
Vref vref_host 0 dc 2.2 ac 1
Rref vref_host vref 100
Vctl vctl 0 {ctl}

* trim pins from the bits of code
Vt0 t0 0 {vdd*(code - 2*floor(code/2))}
Vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vt3 t3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vt4 t4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vt5 t5 0 {vdd*(floor(code/32) - 2*floor(code/64))}

Xcore vdd 0 vref vctl ib_gm ib_buf t0 t1 t2 t3 t4 t5 out vmid core

* sensor load
Cload out 0 10p
Rload out 0 100k

.control
set noaskquit
save out vmid xcore.z xcore.n
op
ac lin 1 100k 100k
let response = (v(out) - v(vmid))/(v(xcore.z) - v(vmid))
let gain = mag(response)
let phase = 180/pi*cph(response)
echo "gain = $&gain"
echo "phase = $&phase"
quit
.endc
.end
