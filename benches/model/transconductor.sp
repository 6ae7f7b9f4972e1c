model parameters of the transconductor: gm, phase, output and inputs at f0
.include ../../circuits/transconductor.spice

.param vdd=3.3

* supply, bias and vmid as in the core
VDD vdd 0 {vdd}
IIB 0 ib 5u
RIB ib 0 10Meg
VMIDS vmids 0 1.8
RMID vmids vmid 160k
VCTLS vctls 0 1.5
RCTLS vctls vctl 100

* inputs on out and n, output held at the level of z
VINP inp 0 dc 1.8 ac 0
VINN inn 0 dc 1.8 ac 0
VZ z 0 dc 1.8 ac 0

XGM vdd 0 inp inn z vctl vmid ib transconductor

.control
set noaskquit
save inp i(VZ) i(VINP) i(VINN)

* step ctl over its range
foreach level 0.50 0.75 1.00 1.25 1.50 1.75 2.00 2.25 2.50
  alter VCTLS dc=$level
  op

  * differential drive into z held by VZ
  alter VINP acmag=0.5
  alter VINN acmag=0.5
  alter VINN acphase=180
  ac lin 1 100k 100k
  let gm = mag(i(VZ))
  let phase = 180/pi*cph(i(VZ))
  echo "gm_ctl$level = $&gm"
  echo "phase_ctl$level = $&phase"

  * output admittance at z, then input admittance at each input
  alter VINP acmag=0
  alter VINN acmag=0
  alter VZ acmag=1
  ac lin 1 100k 100k
  let gz = real(-i(VZ))
  let cz = imag(-i(VZ))/(2*pi*frequency)
  echo "gz_ctl$level = $&gz"
  echo "cz_ctl$level = $&cz"
  alter VZ acmag=0
  alter VINN acmag=1
  alter VINN acphase=0
  ac lin 1 100k 100k
  let cn = imag(-i(VINN))/(2*pi*frequency)
  echo "cn_ctl$level = $&cn"
  alter VINN acmag=0
  alter VINP acmag=1
  ac lin 1 100k 100k
  let cp = imag(-i(VINP))/(2*pi*frequency)
  echo "cp_ctl$level = $&cp"
  alter VINP acmag=0
end

* large-signal current at 1.5 V of ctl, inputs swept against each other
alter VCTLS dc=1.5
dc VINP 1.4 2.2 0.005
let vd = v(inp) - 1.8
let iz = i(VZ)
meas dc iz_low find iz when vd=-0.3
meas dc iz_high find iz when vd=0.3
meas dc iz_zero find iz when vd=0
let gm_dc = deriv(iz)
meas dc gm_zero find gm_dc when vd=0
echo "iz_low = $&iz_low"
echo "iz_high = $&iz_high"
echo "iz_zero = $&iz_zero"
echo "gm_zero = $&gm_zero"
quit
.endc
.end
