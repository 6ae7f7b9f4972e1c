bianco-sine integrator balance and fast-attack threshold
.include ../../circuits/integrator.spice

Vdd vdd 0 {vdd}
Ib 0 ib 1u
Rib ib 0 10Meg
Vref vref_host 0 2.2
Rref vref_host vref 100
Ven en_host 0 {vdd}
Ren en_host en 1k
Rhalf1 vdd half 1Meg
Rhalf2 half 0 1Meg

* Drive rep and repn through the replica followers' output resistance, and
* ramp the amplitude error through zero and on past the fast-attack threshold.
* pk rises above rep as pkn falls below repn, as on a growing sine, so that
* pk - rep reads the amplitude error.
Vrep rep_host 0 1.45
Rrep rep_host rep 180k
Vpk pk_host 0 PWL(0 1.45 0.1m 1.45 0.3m 1.40 1.8m 1.65)
Rpk pk_host pk 100k
Vrepn repn_host 0 2.15
Rrepn repn_host repn 180k
Vpkn pkn_host 0 PWL(0 2.15 0.1m 2.15 0.3m 2.20 1.8m 1.95)
Rpkn pkn_host pkn 100k

* Hold the virtual ground at vcm and ctl at its locked level, so that the
* current into vg is the integrator's whole input, leakage included
Vvg vg 0 1.2
Vctl drive 0 1.1
Xint vdd 0 pk rep pkn repn en vref drive vg fast ib integrator_core

.control
save i(Vvg) v(fast) v(pk) v(rep) v(half)

* Find pk - rep at which no current flows into vg
echo "integrator: balance point"
tran 1u 1.8m
let into_vg = -i(Vvg)
meas tran pk_balance find v(pk) when into_vg=0 cross=1 td=0.3m
meas tran rep_balance find v(rep) when into_vg=0 cross=1 td=0.3m
let integrator_offset_mv = 1000*(pk_balance - rep_balance)
print integrator_offset_mv

* Find pk - rep at which fast rises
echo "integrator: fast-attack threshold"
meas tran pk_trip find v(pk) when v(fast)=v(half) rise=1 td=0.3m
meas tran rep_trip find v(rep) when v(fast)=v(half) rise=1 td=0.3m
let attack_threshold_mv = 1000*(pk_trip - rep_trip)
let attack_margin_mv = attack_threshold_mv - integrator_offset_mv
print attack_threshold_mv attack_margin_mv
quit
.endc
.end
