Comparator and level-down inverter
.include ../../circuits/comparator.spice
.include ../../circuits/level_down.spice

* Drive supplies, bias and vref
Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}
Ibias 0 ib 2u
Rbias ib 0 10meg
Vvref vref_source 0 2.2
Rvref vref_source vref 100

* Make vmid with a 160k divider on vref
Rtop vref inp 195.6k
Rbottom inp 0 880k
Cinp inp 0 20f

* Drive inn with the oscillator output
Vsine sine_source 0 sin(1.8 0.4 100k)
Rsine sine_source inn 100

* Load the comparator with the level-down inverter and a counter flip-flop
Xcomparator vdd 0 inp inn outp ib comparator
Cw_outp outp 0 10f
Xlevel vddd 0 outp sq level_down
Cw_sq sq 0 10f
Xflop q q_n 0 sq vddd vddd 0 sg13g2_dfrbp_1

* Repeat on a slow triangle for the hysteresis
Vvdd_h vdd_h 0 {vdd}
Ibias_h 0 ib_h 2u
Rbias_h ib_h 0 10meg
Rtop_h vref inp_h 195.6k
Rbottom_h inp_h 0 880k
Cinp_h inp_h 0 20f
Vtriangle triangle_source 0 pwl(0 1.75 30u 1.85 60u 1.75)
Rtriangle triangle_source inn_h 100
Xcomparator_h vdd_h 0 inp_h inn_h outp_h ib_h comparator
Xlevel_h vddd 0 outp_h sq_h level_down

.control
echo "comparator: transient on the sine and the triangle"
save v(vdd) v(vddd) v(inn) v(inp) v(outp) v(sq) v(inn_h) v(outp_h) i(Vvdd) i(Vvddd)
tran 1n 60u 0 1n

* Time sq against the crossing of 1.80 V
let half_vdd = v(vdd)[0]/2
let half_vddd = v(vddd)[0]/2
meas tran cross_fall when v(inn)=1.8 fall=3
meas tran sq_fall when v(sq)=half_vddd fall=1 from=cross_fall
meas tran cross_rise when v(inn)=1.8 rise=3
meas tran sq_rise when v(sq)=half_vddd rise=1 from=cross_rise
let delay_fall_ns = 1e9*(sq_fall - cross_fall)
let delay_rise_ns = 1e9*(sq_rise - cross_rise)
let delay_ns = max(delay_fall_ns, delay_rise_ns)

* Measure edges and duty cycle
let low_vddd = 0.2*half_vddd
let high_vddd = 1.8*half_vddd
let low_vdd = 0.2*half_vdd
let high_vdd = 1.8*half_vdd
meas tran sq_r10 when v(sq)=low_vddd rise=3
meas tran sq_r90 when v(sq)=high_vddd rise=3
meas tran sq_f90 when v(sq)=high_vddd fall=3
meas tran sq_f10 when v(sq)=low_vddd fall=3
meas tran outp_r10 when v(outp)=low_vdd rise=3
meas tran outp_r90 when v(outp)=high_vdd rise=3
meas tran outp_f90 when v(outp)=high_vdd fall=3
meas tran outp_f10 when v(outp)=low_vdd fall=3
let sq_rise_ns = 1e9*(sq_r90 - sq_r10)
let sq_fall_ns = 1e9*(sq_f10 - sq_f90)
let outp_rise_ns = 1e9*(outp_r90 - outp_r10)
let outp_fall_ns = 1e9*(outp_f10 - outp_f90)
meas tran sq_up when v(sq)=half_vddd rise=3
meas tran sq_down when v(sq)=half_vddd fall=1 from=sq_up
meas tran sq_up_next when v(sq)=half_vddd rise=4
let duty_pct = 100*(sq_down - sq_up)/(sq_up_next - sq_up)

* Find the trip points on the triangle
meas tran trip_up find v(inn_h) when v(outp_h)=half_vdd fall=1
meas tran trip_down find v(inn_h) when v(outp_h)=half_vdd rise=1 from=30u
let hysteresis_mv = 1000*(trip_up - trip_down)
let trip_offset_mv = 1000*((trip_up + trip_down)/2 - 1.8)

* Measure kickback on vmid and supply currents
meas tran inp_max max v(inp) from=20u to=60u
meas tran inp_min min v(inp) from=20u to=60u
let kickback_mv = 1000*(inp_max - inp_min)
meas tran ivdd avg i(Vvdd) from=20u to=60u
meas tran ivddd avg i(Vvddd) from=20u to=60u
let ivdd_ua = -1e6*ivdd
let ivddd_ua = -1e6*ivddd

print delay_ns delay_rise_ns delay_fall_ns hysteresis_mv trip_offset_mv
print sq_rise_ns sq_fall_ns outp_rise_ns outp_fall_ns duty_pct
print kickback_mv ivdd_ua ivddd_ua
quit
.endc
.end
