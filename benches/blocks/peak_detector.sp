Peak detector residual and droop
.include ../../circuits/peak_detector.spice

* Drive supply, bias and vref
Vvdd vdd 0 {vdd}
Ibias 0 ib 1u
Rbias ib 0 10meg
Vvref vref_source 0 2.2
Rvref vref_source vref 100

* Drive in with the oscillator output, 400 mV peak at 100 kHz
Vin in_source 0 sin(1.8 0.4 100k)
Rin in_source in 100

* Hold fast low
Vfast fast_source 0 0
Rfast fast_source fast 1k

* Load pk and rep with the integrator inputs
Cpk_load pk 0 200f
Crep_load rep 0 200f
Cpkn_load pkn 0 200f
Crepn_load repn 0 200f

Xdut vdd 0 in vref vdd pk rep pkn repn fast ib peak_detector

* Repeat with fast asserted
Vvdd_fast vdd_fast 0 {vdd}
Ibias_fast 0 ib_fast 1u
Rbias_fast ib_fast 0 10meg
Vfast_on fast_on_source 0 {vdd}
Rfast_on fast_on_source fast_on 1k
Cpk_load_on pk_on 0 200f
Crep_load_on rep_on 0 200f
Cpkn_load_on pkn_on 0 200f
Crepn_load_on repn_on 0 200f
Xdut_fast vdd_fast 0 in vref vdd_fast pk_on rep_on pkn_on repn_on fast_on ib_fast peak_detector

.control

* Run at the corner temperature
echo "peak detector: transient at the corner temperature"
save v(pk) v(rep) v(pk_on) v(pkn) v(repn) i(Vvdd)
tran 20n 200u 0 20n
meas tran pk_mean avg v(pk) from=180u to=200u
meas tran rep_mean avg v(rep) from=180u to=200u
* Take the droop from the slope around the trough of in, where the follower is off
meas tran pk_early find v(pk) at=186.5u
meas tran pk_late find v(pk) at=188.5u
meas tran pk_on_early find v(pk_on) at=186.5u
meas tran pk_on_late find v(pk_on) at=188.5u
meas tran ivdd avg i(Vvdd) from=180u to=200u
meas tran pkn_mean avg v(pkn) from=180u to=200u
meas tran repn_mean avg v(repn) from=180u to=200u
* Take the trough follower's droop around the crest of in
meas tran pkn_early find v(pkn) at=181.5u
meas tran pkn_late find v(pkn) at=183.5u
let residual_mv = 1000*(pk_mean - rep_mean)
let residual_n_mv = 1000*(pkn_mean - repn_mean)
let residual_pp_mv = residual_mv - residual_n_mv
let droop_n_mv = 5*1000*(pkn_late - pkn_early)
let droop_mv = 5*1000*(pk_early - pk_late)
let droop_fast_mv = 5*1000*(pk_on_early - pk_on_late)
let ivdd_ua = -1e6*ivdd
print residual_mv residual_n_mv residual_pp_mv droop_mv droop_n_mv droop_fast_mv ivdd_ua

* Repeat at -40, 27 and 125 C
echo "peak detector: temperature sweep"
option temp = -40
tran 20n 200u 0 20n
meas tran pk_mean avg v(pk) from=180u to=200u
meas tran rep_mean avg v(rep) from=180u to=200u
meas tran pkn_mean avg v(pkn) from=180u to=200u
meas tran repn_mean avg v(repn) from=180u to=200u
let residual_m40_mv = 1000*(pk_mean - rep_mean)
let residual_n_m40_mv = 1000*(pkn_mean - repn_mean)
print residual_m40_mv residual_n_m40_mv

option temp = 27
tran 20n 200u 0 20n
meas tran pk_mean avg v(pk) from=180u to=200u
meas tran rep_mean avg v(rep) from=180u to=200u
meas tran pkn_mean avg v(pkn) from=180u to=200u
meas tran repn_mean avg v(repn) from=180u to=200u
let residual_27_mv = 1000*(pk_mean - rep_mean)
let residual_n_27_mv = 1000*(pkn_mean - repn_mean)
print residual_27_mv residual_n_27_mv

option temp = 125
tran 20n 200u 0 20n
meas tran pk_mean avg v(pk) from=180u to=200u
meas tran rep_mean avg v(rep) from=180u to=200u
meas tran pkn_mean avg v(pkn) from=180u to=200u
meas tran repn_mean avg v(repn) from=180u to=200u
let residual_125_mv = 1000*(pk_mean - rep_mean)
let residual_n_125_mv = 1000*(pkn_mean - repn_mean)
print residual_125_mv residual_n_125_mv

quit
.endc
.end
