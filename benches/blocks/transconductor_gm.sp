* transconductor gm testbench
.include ../../circuits/transconductor.spice

* Supply, bias current, vmid divider and integrator output
VDD vdd 0 {vdd}
IIB 0 ib 5u
RIB ib 0 10Meg
VMIDS vmids 0 1.8
RMID vmids vmid 160k
VCTLS vctls 0 1.5
RCTLS vctls vctl 100
CCTL vctl 0 1p

* Differential drive and z held at 1.80 V
VINP inp 0 dc 1.8 ac 0.5
VINN inn 0 dc 1.8 ac 0.5 180
VZ z 0 1.8

XGM vdd 0 inp inn z vctl vmid ib transconductor

.control
set noaskquit
let iomax = 0
let routmin = 1e9
let phase_lock = 0
let phase_120k = 0

* Step vctl and measure offset, supply, gm at 100 kHz and output resistance
foreach tag 05 10 15 20 25
  let vcv = $tag/10
  echo "transconductor: vctl = $&vcv"
  alter VCTLS dc = $&vcv
  op
  let io = 1e9*i(VZ)
  let idd = -1e6*i(VDD)
  echo "io_{$tag}_na = $&io"
  echo "idd_{$tag}_ua = $&idd"
  if abs(io) gt iomax
    let iomax = abs(io)
  end
  ac lin 1 100k 100k
  let gm = 1e6*real(i(VZ))
  let ph = 180/pi*cph(i(VZ))
  echo "gm_{$tag}_us = $&gm"
  echo "gm_{$tag}_deg = $&ph"

  * Keep the lag over the range where the amplitude loop holds ctl
  if vcv ge 1.0 and vcv le 1.5
    let phase_lock = min(phase_lock, ph)
    ac lin 1 120k 120k
    let ph120 = 180/pi*cph(i(VZ))
    let phase_120k = min(phase_120k, ph120)
  end
  dc VZ 1.36 2.24 0.02
  let rz = 1e-6/abs(deriv(i(VZ)))
  let rmin = vecmin(rz)
  echo "rout_{$tag}_mohm = $&rmin"
  if rmin lt routmin
    let routmin = rmin
  end
end

* Report the worst cases
echo "io_na = $&iomax"
echo "rout_mohm = $&routmin"
echo "gm_phase_deg = $&phase_lock"
echo "gm_phase_120k_deg = $&phase_120k"
quit
.endc

.end
