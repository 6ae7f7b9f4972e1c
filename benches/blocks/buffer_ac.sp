buffer loop gain, closed-loop response and output impedance
.include ../../circuits/buffer.spice

Vdd vdd 0 {vdd}

* loop broken at sense, vmid from a 160k divider
Vmid1 mid1 0 1.8
Rmid1 mid1 vm1 160k
Iib1 0 ib1 5u
Rib1 ib1 0 10Meg
X1 vdd 0 vm1 vm1 vm1 out1 sense1 ib1 buffer_core
Vprobe sense1 out1 dc 0 ac 0
Iprobe 0 sense1 dc 0 ac 0
Rload1 out1 0 100k
Cload1 out1 0 10p
Cgate1 out1 0 0.3p
Rtrim1 out1 n1 44k
Vn1 n1 0 1.8

* closed loop driven at z
Vmid2 mid2 0 1.8
Rmid2 mid2 vm2 160k
Iib2 0 ib2 5u
Rib2 ib2 0 10Meg
Vz zs 0 1.8 ac 0
Rz zs z 100
X2 vdd 0 z vm2 vm2 out2 ib2 buffer
Rload2 out2 0 100k
Cload2 out2 0 10p
Cgate2 out2 0 0.3p
Rtrim2 out2 n2 44k
Vn2 n2 0 1.8

* closed loop with a test current into out
Vmid3 mid3 0 1.8
Rmid3 mid3 vm3 160k
Iib3 0 ib3 5u
Rib3 ib3 0 10Meg
Vz3 z3 0 1.8
X3 vdd 0 z3 vm3 vm3 out3 ib3 buffer
Iout 0 out3 dc 0 ac 0
Rload3 out3 0 100k
Cload3 out3 0 10p
Cgate3 out3 0 0.3p
Rtrim3 out3 n3 44k
Vn3 n3 0 1.8

.control
save sense1 out1 z zs vm2 out2 out3 i(Vprobe)
op
echo operating point done

* inject a voltage, then a current, at the break
alter Vprobe acmag=1
ac dec 40 1k 1G
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 40 1k 1G

* combine the two injections (unilateral two-port at the break)
let vb1 = ac1.v(sense1)
let ib1 = -ac1.i(Vprobe)
let vb2 = ac2.v(sense1)
let ia2 = -ac2.i(Vprobe)
let det = vb1*ia2 - vb2*ib1
let gain_fwd = ((1 - vb1)*ia2 + vb2*ib1)/det
let zout_open = -vb2/det
let loop = gain_fwd/(1 + zout_open*ib1/vb1)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf when loop_db=0
meas ac loop_deg_ugf find loop_deg at=ugf
meas ac loop_dc_db find loop_db at=1k
meas ac f180 when loop_deg=-180
meas ac loop_db_180 find loop_db at=f180
let buffer_pm_deg = 180 + loop_deg_ugf
let ugf_mhz = ugf/1e6
let buffer_gm_db = -loop_db_180
print buffer_pm_deg ugf_mhz loop_dc_db buffer_gm_db

* closed-loop response and output impedance
alter Iprobe acmag=0
alter Vz acmag=1
alter Iout acmag=1
ac dec 40 1k 1G
let hcl = (v(out2)-v(vm2))/(v(z)-v(vm2))
let hcl_db = db(hcl)
let hcl_mag = mag(hcl)
let hcl_deg = 180/pi*cph(hcl)
let cz = imag((v(zs)-v(z))/100/v(z))/(2*pi*frequency)
let zout = mag(v(out3))
meas ac fb when hcl_db=-3
meas ac gain_100k find hcl_mag at=100k
meas ac phase_100k_deg find hcl_deg at=100k
meas ac peak_db max hcl_db
meas ac cz_100k find cz at=100k
meas ac zout_100k find zout at=100k
meas ac zout_10meg find zout at=10meg
let fb_mhz = fb/1e6
let gain_err_pct = 100*(gain_100k - 1)
let cz_ff = cz_100k*1e15
print fb_mhz gain_err_pct phase_100k_deg peak_db cz_ff zout_100k zout_10meg
quit
.endc
.end
