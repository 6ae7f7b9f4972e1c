model parameters from the drawn core: the buffer's response and the open loop from out
* The extracted core exposes z and n only as probes, so the buffer is driven through R1
* from a signal on vref, and its response is taken as the ratio of out to z about vmid.
* For the open loop, out is then forced at its own operating point through 1 mOhm, and
* the responses of z and n give the transconductor's current by the node equation at z.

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

* open-loop drive on out, disconnected through 1 TOhm until the loop is opened
Vout drive 0 dc 1.8 ac 0
Rout drive out 1e12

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

* open loop at each level of ctl: z and n per volt on out
alter Vref acmag=0
foreach level 0.50 0.75 1.00 1.25 1.50 1.75 2.00 2.25 2.50
  alter Vctl dc=$level
  alter Rout 1e12
  alter Vout acmag=0
  op
  let level_out = v(out)
  alter Vout dc=$&level_out
  alter Rout 1e-3
  alter Vout acmag=1
  op
  ac lin 1 100k 100k
  let z_real = real(v(xcore.z)/v(out))
  let z_imag = imag(v(xcore.z)/v(out))
  let n_real = real(v(xcore.n)/v(out))
  let n_imag = imag(v(xcore.n)/v(out))
  echo "z_real_ctl$level = $&z_real"
  echo "z_imag_ctl$level = $&z_imag"
  echo "n_real_ctl$level = $&n_real"
  echo "n_imag_ctl$level = $&n_imag"
end
quit
.endc
.end
