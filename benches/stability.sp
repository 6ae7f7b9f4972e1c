bianco-sine feedback amplifier stability
* The transconductor, buffer and trim bank are drawn inside the core, whose extracted
* netlist has no place to break their loops, so this bench runs their schematics.
.include ../circuits/transconductor.spice
.include ../circuits/buffer.spice
.include ../circuits/trim_bank.spice
* The integrator's loop is broken inside it, at integrator_core.
.include ../circuits/integrator.spice

.param vdd=3.3

Vdd vdd 0 {vdd}
Vref vref_host 0 2.2
Rref vref_host vref 100
Ven en 0 {vdd}

* bias for each copy, unused outputs into 1 V
Ibias1 0 ibias1 10u
Ribias1 ibias1 0 10Meg
Xbias1 vdd 0 ibias1 en ib_gm1 ib_buf1 ib_pk1 ib_int1 ib_cmp1 ready1 bias
Ibias2 0 ibias2 10u
Ribias2 ibias2 0 10Meg
Xbias2 vdd 0 ibias2 en ib_gm2 ib_buf2 ib_pk2 ib_int2 ib_cmp2 ready2 bias
Vsink sink 0 1
Vsink_pk1 ib_pk1 sink 0
Vsink_cmp1 ib_cmp1 sink 0
Vsink_pk2 ib_pk2 sink 0
Vsink_cmp2 ib_cmp2 sink 0

* The buffer and transconductor loops and the integrator loop have operating
* points of their own, each found in a smaller circuit than the two together.
.param part = 1
.if (part == 1)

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

* transconductor loops broken at their feedback gates, inputs driven like out and n
Vgm_out gm_out_host 0 1.8
Rgm_out gm_out_host gm_out 100
Vgm_n gm_n_host 0 1.8
Rgm_n gm_n_host gm_n 80k
Cgm_n gm_n 0 20p
Vgm_z gm_z 0 1.8
Vgm_ctl gm_ctl 0 1.2
Rgm_mid vmid_host gm_vmid 160k
Xgm vdd 0 gm_out gm_n gm_z gm_ctl gm_vmid ib_gm1 gm_src_p gm_src_n gm_buf gm_sense_p gm_sense_n gm_sense_buf transconductor_core
Vgm_probe_p gm_sense_p gm_src_p dc 0 ac 0
Vgm_probe_n gm_sense_n gm_src_n dc 0 ac 0
Igm_probe_p 0 gm_sense_p dc 0 ac 0
Igm_probe_n 0 gm_sense_n dc 0 ac 0
Vgm_probe_buf gm_sense_buf gm_buf dc 0 ac 0
Igm_probe_buf 0 gm_sense_buf dc 0 ac 0
* closed copy on the same inputs
Xgmcl vdd 0 gm_out gm_n gm_zcl gm_ctl gm_vmidcl ib_gm2 transconductor
Vgm_zcl gm_zcl 0 1.8
Rgm_midcl vmid_host gm_vmidcl 160k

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

.else

* integrator loop broken between the OTA output and its feedback network
Vrep rep_host 0 1.40
Rrep rep_host rep 180k
Crep rep 0 1p
Vpk pk_host 0 1.40
Rpk pk_host pk 1Meg
Cpk pk 0 12.5p
Vrepn repn_host 0 2.15
Rrepn repn_host repn 180k
Crepn repn 0 1p
Vpkn pkn_host 0 2.15
Rpkn pkn_host pkn 1Meg
Cpkn pkn 0 12.5p
Xint vdd 0 pk rep pkn repn en vref drive vg fast ib_int2 integrator_core
* 1 GOhm across the feedback network closes the loop at DC, far below the crossover.
Rdc vg ctl 1g
Vbreak ctl drive dc 0 ac 0
Xfb ctl vg 0 zero integrator_feedback
Rctl drive 0 500k
Cctl drive 0 1p
.nodeset v(drive)=1.5 v(ctl)=1.5 v(vg)=1.5

.endif

.control
* Let the transient fallback of the operating point run 100 ms. At ff, wcs,
* 125 C and 3.0 V gmin and source stepping failed, and its default 10 us left
* the bias block's 32 us start ramp low and the integrator's preset asserted.
* The integrator's DC closure (1 GOhm on 16 pF) needs the longest.
optran 1 1 1 10u 100m 0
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

* closed-loop buffer bandwidth
alter Iprobe acmag=0
alter Vzac acmag=1
ac dec 40 1k 1G
let closed_db = db((v(outcl)-v(vmidcl))/(v(zac)-v(vmidcl)))
meas ac fb when closed_db=-3
let fb_mhz = fb/1e6
print fb_mhz

* transconductor input loops, differential then common mode, each as the buffer above
alter Vzac acmag=0
alter Vgm_probe_p acmag=1
alter Vgm_probe_n acmag=1
alter @Vgm_probe_n[acphase]=180
ac dec 40 1k 1G
alter Vgm_probe_p acmag=0
alter Vgm_probe_n acmag=0
alter Igm_probe_p acmag=1
alter Igm_probe_n acmag=1
alter @Igm_probe_n[acphase]=180
ac dec 40 1k 1G
alter @Igm_probe_n[acphase]=0
ac dec 40 1k 1G
alter Igm_probe_p acmag=0
alter Igm_probe_n acmag=0
alter @Vgm_probe_n[acphase]=0
alter Vgm_probe_p acmag=1
alter Vgm_probe_n acmag=1
ac dec 40 1k 1G

* differential: half the difference of the two sides
let vb1 = (ac4.v(gm_sense_p) - ac4.v(gm_sense_n))/2
let ib1 = -(ac4.i(Vgm_probe_p) - ac4.i(Vgm_probe_n))/2
let vb2 = (ac5.v(gm_sense_p) - ac5.v(gm_sense_n))/2
let ia2 = -(ac5.i(Vgm_probe_p) - ac5.i(Vgm_probe_n))/2
let det = vb1*ia2 - vb2*ib1
let gain_fwd = ((1 - vb1)*ia2 + vb2*ib1)/det
let zout_open = -vb2/det
let loop = gain_fwd/(1 + zout_open*ib1/vb1)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac gm_dm_ugf when loop_db=0 fall=last
meas ac gm_dm_phase find loop_deg at=gm_dm_ugf
let gm_dm_pm_deg = 180 + gm_dm_phase
let gm_dm_ugf_mhz = gm_dm_ugf/1e6
print gm_dm_pm_deg gm_dm_ugf_mhz

* common mode: the mean of the two sides
let vb1 = (ac7.v(gm_sense_p) + ac7.v(gm_sense_n))/2
let ib1 = -(ac7.i(Vgm_probe_p) + ac7.i(Vgm_probe_n))/2
let vb2 = (ac6.v(gm_sense_p) + ac6.v(gm_sense_n))/2
let ia2 = -(ac6.i(Vgm_probe_p) + ac6.i(Vgm_probe_n))/2
let det = vb1*ia2 - vb2*ib1
let gain_fwd = ((1 - vb1)*ia2 + vb2*ib1)/det
let zout_open = -vb2/det
let loop = gain_fwd/(1 + zout_open*ib1/vb1)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac gm_cm_ugf when loop_db=0 fall=last
meas ac gm_cm_phase find loop_deg at=gm_cm_ugf
let gm_cm_pm_deg = 180 + gm_cm_phase
let gm_cm_ugf_mhz = gm_cm_ugf/1e6
print gm_cm_pm_deg gm_cm_ugf_mhz

* vmid reference buffer inside the transconductor
alter Vgm_probe_p acmag=0
alter Vgm_probe_n acmag=0
alter Vgm_probe_buf acmag=1
ac dec 40 1k 1G
alter Vgm_probe_buf acmag=0
alter Igm_probe_buf acmag=1
ac dec 40 1k 1G
let vb1 = ac8.v(gm_sense_buf)
let ib1 = -ac8.i(Vgm_probe_buf)
let vb2 = ac9.v(gm_sense_buf)
let ia2 = -ac9.i(Vgm_probe_buf)
let det = vb1*ia2 - vb2*ib1
let gain_fwd = ((1 - vb1)*ia2 + vb2*ib1)/det
let zout_open = -vb2/det
let loop = gain_fwd/(1 + zout_open*ib1/vb1)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac gm_ref_ugf when loop_db=0 fall=last
meas ac gm_ref_phase find loop_deg at=gm_ref_ugf
let gm_ref_pm_deg = 180 + gm_ref_phase
let gm_ref_ugf_mhz = gm_ref_ugf/1e6
print gm_ref_pm_deg gm_ref_ugf_mhz

* integrator OTA loop
alterparam part = 2
reset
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
.endc
.end
