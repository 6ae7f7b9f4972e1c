* bias block testbench
.include ../../circuits/bias.spice

* Supply, reference current and enable
VDD vdd 0 {vdd}
IREF 0 ibias 10u
RREF ibias 0 10Meg
VENS ens 0 dc 0 pulse(0 {vdd} 2u 10n 10n 1 2)
REN ens en 1k

* Block under test with every output held at vload
XBIAS vdd 0 ibias en ib_gm ib_buf ib_pk ib_int ib_cmp ready bias
VLOAD vl 0 1.2
VMGM ib_gm vl 0
VMBUF ib_buf vl 0
VMPK ib_pk vl 0
VMINT ib_int vl 0
VMCMP ib_cmp vl 0

* Second copy with diode loads for the enable transient
VDD2 vdd2 0 {vdd}
IREF2 0 ibias2 10u
RREF2 ibias2 0 10Meg
REN2 ens ens2 1k
XBIAS2 vdd2 0 ibias2 ens2 tgm tbuf tpk tint tcmp ready2 bias
VTGM tgm tgmd 0
VTBUF tbuf tbufd 0
VTPK tpk tpkd 0
VTINT tint tintd 0
VTCMP tcmp tcmpd 0
XDGM tgmd tgmd 0 0 sg13_hv_nmos w=4u l=2u
XDBUF tbufd tbufd 0 0 sg13_hv_nmos w=4u l=2u
XDPK tpkd tpkd 0 0 sg13_hv_nmos w=1u l=2u
XDINT tintd tintd 0 0 sg13_hv_nmos w=1u l=2u
XDCMP tcmpd tcmpd 0 0 sg13_hv_nmos w=2u l=2u
CLGM tgm 0 50f
CLBUF tbuf 0 50f
CLPK tpk 0 50f
CLINT tint 0 50f
CLCMP tcmp 0 50f

.control
set noaskquit

* Print the output currents with en high and a 1.2 V load
echo "bias: operating point, en high"
let vsupply = @VDD[dc]
alter VENS dc = $&vsupply
op
let ipin = 1e6*(10u - v(ibias)/10Meg)
let vpin = v(ibias)
echo "vibias_v = $&vpin"
echo "iref_pin_ua = $&ipin"
let r = 1e6*i(VMGM)
echo "ib_gm_ua = $&r"
let r = 1e6*i(VMBUF)
echo "ib_buf_ua = $&r"
let r = 1e6*i(VMPK)
echo "ib_pk_ua = $&r"
let r = 1e6*i(VMINT)
echo "ib_int_ua = $&r"
let r = 1e6*i(VMCMP)
echo "ib_cmp_ua = $&r"
let r = -1e6*i(VDD)
echo "idd_on_ua = $&r"

* Sweep the load and report the worst ratio error against the pin current
echo "bias: load sweep 0.5 to 2.0 V"
dc VLOAD 0.5 2.0 0.05
let ipin = 10u - v(ibias)/10Meg
let r = vecmax(abs(100*(i(VMGM)/(0.5*ipin) - 1)))
echo "err_gm_pct = $&r"
let err_max = r
let r = vecmax(abs(100*(i(VMBUF)/(0.5*ipin) - 1)))
echo "err_buf_pct = $&r"
let err_max = max(err_max, r)
let r = vecmax(abs(100*(i(VMPK)/(0.1*ipin) - 1)))
echo "err_pk_pct = $&r"
let err_max = max(err_max, r)
let r = vecmax(abs(100*(i(VMINT)/(0.1*ipin) - 1)))
echo "err_int_pct = $&r"
let err_max = max(err_max, r)
let r = vecmax(abs(100*(i(VMCMP)/(0.2*ipin) - 1)))
echo "err_cmp_pct = $&r"
let err_max = max(err_max, r)
echo "err_max_pct = $&err_max"
let r = vecmax(abs(100*(i(VMGM)/5u - 1)))
echo "err_gm_vs_10ua_pct = $&r"

* Print the currents with en low
echo "bias: operating point, en low"
alter VENS dc = 0
op
let r = 1e9*i(VMGM)
echo "ib_gm_off_na = $&r"
let r = 1e9*i(VMBUF)
echo "ib_buf_off_na = $&r"
let r = 1e9*i(VMPK)
echo "ib_pk_off_na = $&r"
let r = 1e9*i(VMINT)
echo "ib_int_off_na = $&r"
let r = 1e9*i(VMCMP)
echo "ib_cmp_off_na = $&r"
let r = -1e9*i(VDD)
echo "idd_off_na = $&r"

* Time each output to within 1% of its final value after it is enabled
* ib_gm waits for ready, so its time is taken from ready's rising edge.
echo "bias: enable transient"
tran 5n 60u
let ten = 2u
let vhalf = @VDD[dc]/2
meas tran tready when v(ready2)=$&vhalf rise=1
let r = 1e6*(tready - ten)
echo "ready_delay_us = $&r"
let egm = abs(i(VTGM)/i(VTGM)[length(time)-1] - 1)
let ebuf = abs(i(VTBUF)/i(VTBUF)[length(time)-1] - 1)
let epk = abs(i(VTPK)/i(VTPK)[length(time)-1] - 1)
let eint = abs(i(VTINT)/i(VTINT)[length(time)-1] - 1)
let ecmp = abs(i(VTCMP)/i(VTCMP)[length(time)-1] - 1)
meas tran tsgm when egm=0.01 fall=last
meas tran tsbuf when ebuf=0.01 fall=last
meas tran tspk when epk=0.01 fall=last
meas tran tsint when eint=0.01 fall=last
meas tran tscmp when ecmp=0.01 fall=last
let r = 1e6*(tsgm - tready)
echo "tsettle_gm_us = $&r"
let r = 1e6*(tsbuf - ten)
echo "tsettle_buf_us = $&r"
let r = 1e6*(tspk - ten)
echo "tsettle_pk_us = $&r"
let r = 1e6*(tsint - ten)
echo "tsettle_int_us = $&r"
let r = 1e6*(tscmp - ten)
echo "tsettle_cmp_us = $&r"
let r = 1e6*max(tsgm - tready, max(max(tsbuf, max(tspk, tsint)), tscmp) - ten)
echo "tsettle_us = $&r"
quit
.endc

.end
