* transconductor distortion testbench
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
* Lock waveforms on out and n, z held at 1.80 V through a 0 V source
VINP inp 0 dc 1.8 sin(1.8 0.4 100k 0 0 0)
VINN inn 0 dc 1.8 sin(1.8 0.253 100k 0 0 -18.4)
VZREF zref 0 1.8
VZ z zref 0

XGM vdd 0 inp inn z vctl vmid ib transconductor

.control
set noaskquit
let f0 = 100k
let n = 0
let thd_worst = 0

* Run each gm setting, then take the harmonics over ten whole periods
foreach vc 0.5 1.5 2.5 1.0
  if n = 0
    set tag = low
  end
  if n = 1
    set tag = nom
  end
  if n = 2
    set tag = high
  end
  if n = 3
    set tag = mid
  end
  let n = n + 1
  echo "transconductor: transient at vctl = $vc"
  alter VCTLS dc = $vc
  tran 10n 130u 30u 10n
  linearize i(VZ) v(inp) v(inn)
  let wt = 2*pi*f0*time
  let iz = i(VZ)
  let vd = v(inp) - v(inn)
  let np = length(iz) - 1
  let iz = iz[0,np-1]
  let vd = vd[0,np-1]
  let wt = wt[0,np-1]

  * Correlate with the fundamental
  let a1 = 2*mean(iz*cos(wt))
  let b1 = 2*mean(iz*sin(wt))
  let c1 = 2*mean(vd*cos(wt))
  let d1 = 2*mean(vd*sin(wt))
  let ifund = sqrt(a1*a1 + b1*b1)
  let vfund = sqrt(c1*c1 + d1*d1)

  * Sum harmonics 2 to 10
  let hsum = 0
  let k = 2
  repeat 9
    let ak = 2*mean(iz*cos(k*wt))
    let bk = 2*mean(iz*sin(k*wt))
    let hsum = hsum + ak*ak + bk*bk
    let k = k + 1
  end
  let thd = 100*sqrt(hsum)/ifund
  let gm = 1e6*ifund/vfund
  let vdm = 1e3*vfund
  echo "vd_{$tag}_mv = $&vdm"
  echo "gm_{$tag}_us = $&gm"
  echo "thd_{$tag}_pct = $&thd"
  let thd_worst = max(thd_worst, thd)
end
echo "thd_pct = $&thd_worst"
quit
.endc

.end
