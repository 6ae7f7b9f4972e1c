buffer transfer over z - v = +-0.6 V, supply current and power-down
.include ../../circuits/buffer.spice

Vdd vdd 0 {vdd}

* vmid from a 160k divider
Vmid mid 0 1.8
Rmid mid vm 160k

* bias current with its source resistance
Iib 0 ib 5u
Rib ib 0 10Meg

* z driven about vmid
Vz zs 0 1.8
Rz zs z 100

X1 vdd 0 z vm vm out ib buffer

* load through an ammeter
Vsense out load 0
Rload load 0 100k
Cload load 0 10p
Cgate load 0 0.3p
Rtrim load n 44k
Vn n 0 1.8

.control
save z vm out i(Vdd) i(Vsense)

* operating point and supply current
op
echo operating point done
let offset_mv = 1000*(v(out) - v(vm))
let idd_ua = -1e6*i(Vdd)
let iload_ua = 1e6*i(Vsense)
let idd_net_ua = idd_ua - iload_ua
print offset_mv idd_ua iload_ua idd_net_ua

* sweep z - v over +-0.6 V
dc Vz 1.2 2.4 0.01
echo sweep done
let x = v(z) - v(vm)
let y = v(out) - v(vm)
let err = y - x
let dev_mv = 1000*vecmax(abs(err))
let gain = (mean(x*y) - mean(x)*mean(y))/(mean(x*x) - mean(x)*mean(x))
meas dc err_high max err from=1.36 to=2.24
meas dc err_low min err from=1.36 to=2.24
let dev_44_mv = 1000*max(abs(err_high), abs(err_low))
meas dc isource_224 find i(Vsense) when v(out)=2.24
let isource_224_ua = 1e6*isource_224
print dev_mv gain dev_44_mv isource_224_ua

* power-down with ib at zero
alter Iib dc=0
op
let idd_off_na = -1e9*i(Vdd)
let out_off = v(out)
print idd_off_na out_off
quit
.endc
.end
