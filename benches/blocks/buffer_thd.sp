buffer distortion at 0.4 V peak and 100 kHz
.include ../../circuits/buffer.spice

Vdd vdd 0 {vdd}

* vmid from a 160k divider
Vmid mid 0 1.8
Rmid mid vm 160k

* bias current with its source resistance
Iib 0 ib 5u
Rib ib 0 10Meg

* z swings 0.4 V peak about vmid
Vz zs 0 sin(1.8 0.4 100k 0 0 0)
Rz zs z 100

X1 vdd 0 z vm vm out ib buffer

* Drive the far end of R2 like node n of the oscillator (0.25 V peak, 18 degrees behind out).
Rload out 0 100k
Cload out 0 10p
Cgate out 0 0.3p
Rtrim out n 44k
Vn n 0 sin(1.8 0.25 100k 0 0 -18.4)

.control
save out
tran 10n 60u 0 10n
echo transient done, analysing the last two periods

* Fourier coefficients of out over two periods
linearize out
let t0 = 40e-6
let period = 1e-5
let window = (time ge t0)*(time lt t0 + 2*period - 1n)
let share = mean(window)
let ac_out = v(out) - mean(window*v(out))/share
let a1 = 0
let k = 1
let h2sum = 0
repeat 9
  let cosine = cos(2*pi*k*time/period)
  let sine = sin(2*pi*k*time/period)
  let ck = 2*mean(window*ac_out*cosine)/share
  let sk = 2*mean(window*ac_out*sine)/share
  let amplitude = sqrt(ck*ck + sk*sk)
  if k eq 1
    let a1 = amplitude
  else
    let h2sum = h2sum + amplitude*amplitude
  end
  let k = k + 1
end
let thd_pct = 100*sqrt(h2sum)/a1
let amplitude_mv = 1000*a1
print amplitude_mv thd_pct
quit
.endc
.end
