bianco-sine feedback amplifier stability
* The buffer and trim bank are drawn inside the core, whose extracted netlist has no place
* to break the buffer's loop, so this bench runs their schematics.
.include ../circuits/buffer.spice
.include ../circuits/trim_bank.spice

.param vdd=3.3

* Use the default gmin here. The integrator's 1 GOhm DC path is comparable to the
* 0.1 nS that the transient benches set, which leaves this operating point singular.
.option gmin=1e-12

Vdd vdd 0 {vdd}
Vref vref_host 0 2.2
Rref vref_host vref 100
Ven en 0 {vdd}

* bias for each copy, unused outputs into 1 V
Ibias1 0 ibias1 10u
Ribias1 ibias1 0 10Meg
Xbias1 vdd 0 ibias1 en ib_gm1 ib_buf1 ib_pk1 ib_int1 ib_cmp1 bias
Ibias2 0 ibias2 10u
Ribias2 ibias2 0 10Meg
Xbias2 vdd 0 ibias2 en ib_gm2 ib_buf2 ib_pk2 ib_int2 ib_cmp2 bias
Vsink sink 0 1
Vsink_gm1 ib_gm1 sink 0
Vsink_pk1 ib_pk1 sink 0
Vsink_cmp1 ib_cmp1 sink 0
Vsink_gm2 ib_gm2 sink 0
Vsink_pk2 ib_pk2 sink 0
Vsink_cmp2 ib_cmp2 sink 0

* buffer loop broken at its feedback gate, real trim bank at code 0
Xbuf vdd 0 zdc vmid vmid out sense ib_buf1 buffer_core
Vmid vmid_host 0 1.8
Rmid vmid_host vmid 160k
Vz zdc 0 1.8
Vprobe sense out dc 0 ac 0
Iprobe 0 sense dc 0 ac 0
Cload out 0 10p
Rload out 0 100k
Cgates out 0 0.3p
Xtrim vdd 0 n out 0 0 0 0 0 0 trim_bank
Vn n 0 1.8

* closed-loop buffer driven at z for its bandwidth
Vzac zac_host 0 1.8 ac 0
Rzac zac_host zac 100
Xbufcl vdd 0 zac vmidcl vmidcl outcl ib_buf2 buffer
Rmidcl vmid_host vmidcl 160k
Cloadcl outcl 0 10p
Rloadcl outcl 0 100k
Cgatescl outcl 0 0.3p
Xtrimcl vdd 0 ncl outcl 0 0 0 0 0 0 trim_bank
Vncl ncl 0 1.8

* integrator loop broken between the OTA output and its feedback network
Vrep rep_host 0 1.40
Rrep rep_host rep 180k
Crep rep 0 1p
Vpk pk_host 0 1.40
Rpk pk_host pk 1Meg
Cpk pk 0 12.5p
Xint vdd 0 pk rep en vref drive vg fast ib_int2 integrator_core
Rdc vg ctl 1g
Vbreak ctl drive dc 0 ac 0
Xfb ctl vg 0 integrator_feedback
Rctl drive 0 500k
Cctl drive 0 1p
* closed copy of the same integrator, for its operating point
Xintcl vdd 0 pk rep en vref ctlcl fastcl ib_int1 integrator
Rctlcl ctlcl 0 500k
.nodeset v(drive)=1.5 v(ctl)=1.5 v(vg)=1.5

.control
op

* buffer: voltage, then current injection (Tian)
alter Vprobe acmag=1
ac dec 40 1k 1G
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 40 1k 1G
let vb1 = ac1.v(sense)
let ib1 = -ac1.i(Vprobe)
let vb2 = ac2.v(sense)
let ia2 = -ac2.i(Vprobe)
let det = vb1*ia2 - vb2*ib1
let gain_fwd = ((1 - vb1)*ia2 + vb2*ib1)/det
let zout_open = -vb2/det
let loop = gain_fwd/(1 + zout_open*ib1/vb1)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac buffer_ugf when loop_db=0
meas ac buffer_phase find loop_deg at=buffer_ugf
let buffer_pm_deg = 180 + buffer_phase
let buffer_ugf_mhz = buffer_ugf/1e6
print buffer_pm_deg buffer_ugf_mhz

* integrator OTA loop
alter Iprobe acmag=0
alter Vbreak acmag=1
ac dec 40 1 100meg
let int_loop = -v(drive)/v(ctl)
let int_db = db(int_loop)
let int_deg = 180/pi*cph(int_loop)
meas ac integrator_ugf when int_db=0 fall=1
meas ac integrator_phase find int_deg at=integrator_ugf
let integrator_pm_deg = 180 + integrator_phase
let integrator_ugf_khz = integrator_ugf/1e3
print integrator_pm_deg integrator_ugf_khz

* closed-loop buffer bandwidth
alter Vbreak acmag=0
alter Vzac acmag=1
ac dec 40 1k 1G
let closed_db = db((v(outcl)-v(vmidcl))/(v(zac)-v(vmidcl)))
meas ac fb when closed_db=-3
let fb_mhz = fb/1e6
print fb_mhz
.endc
.end
