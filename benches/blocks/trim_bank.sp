trim bank resistance per code and switch on-resistance
.include ../../circuits/trim_bank.spice

Vdd vdd 0 {vdd}

* trim inputs from 1k
V0 d0 0 0
V1 d1 0 0
V2 d2 0 0
V3 d3 0 0
V4 d4 0 0
V5 d5 0 0
R0 d0 t0 1k
R1 d1 t1 1k
R2 d2 t2 1k
R3 d3 t3 1k
R4 d4 t4 1k
R5 d5 t5 1k

* +-10 mV across the bank about 1.80 V, taken as a difference to cancel junction leakage
Va a 0 1.81
Vb b 0 1.80
X1 vdd 0 a b t0 t1 t2 t3 t4 t5 trim_bank

* one switch cell with its terminals 10 mV apart
Vcm p 0 1.8 ac 1
Vdiff m p 0.01
Vgate dg 0 0
Rgate dg g 1k
X2 p m g vdd 0 trim_bank_switch

.control
save vdd i(Va) i(Vcm) i(Vdiff)
op
let vsup = v(vdd)
set logic_high = $&vsup

* step through the codes 0, 1, 22, 32, 63
foreach code 0 1 22 32 63
  if $code eq 1
    alter V0 dc=$logic_high
  end
  if $code eq 22
    alter V0 dc=0
    alter V1 dc=$logic_high
    alter V2 dc=$logic_high
    alter V4 dc=$logic_high
  end
  if $code eq 32
    alter V1 dc=0
    alter V2 dc=0
    alter V4 dc=0
    alter V5 dc=$logic_high
  end
  if $code eq 63
    alter V0 dc=$logic_high
    alter V1 dc=$logic_high
    alter V2 dc=$logic_high
    alter V3 dc=$logic_high
    alter V4 dc=$logic_high
  end
  alter Va dc=1.81
  op
  let current_high = i(Va)
  set ihigh = $&current_high
  alter Va dc=1.79
  op
  let current_low = i(Va)
  let resistance = 0.02/abs($ihigh - current_low)/1000
  echo "r_code{$code}_k = $&resistance"
  set r{$code} = $&resistance
end
let lsb_k = ($r63 - $r0)/63
let step_pct = 100*($r1/$r0 - 1)
print lsb_k step_pct

* sweep the switch over the output swing
dc Vcm 1.36 2.24 0.01
let ron = 0.01/abs(i(Vdiff))
let ron_max_ohm = vecmax(ron)
print ron_max_ohm

* capacitance of one switch cell, closed and open
ac lin 1 100k 100k
let c_closed_ff = 1e15*imag(-i(Vcm))/(2*pi*100e3)
print c_closed_ff
alter Vgate dc=$logic_high
ac lin 1 100k 100k
let c_open_ff = 1e15*imag(-i(Vcm))/(2*pi*100e3)
print c_open_ff
quit
.endc
.end
