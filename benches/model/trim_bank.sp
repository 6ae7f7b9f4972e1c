model parameters of the trim bank: fixed part, segments and switch resistance
.include ../../circuits/trim_bank.spice

.param vdd=3.3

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

* one closed switch cell with its terminals 10 mV apart
Vcm p 0 dc 1.8 ac 0
Vdiff m p 0.01
Vgate g 0 0
X2 p m g vdd 0 trim_bank_switch

* one open switch cell, driven on one terminal
Vopen q 0 dc 1.8 ac 0
Vfar r 0 1.8
X3 q r vdd vdd 0 trim_bank_switch

.control
set noaskquit
save vdd i(Va) i(Vdiff) i(Vcm) i(Vopen)
op
let supply = v(vdd)
set logic = $&supply

* resistance at code 0, then with one bit set at a time
foreach bit 6 0 1 2 3 4 5
  if $bit < 6
    alter V$bit dc=$logic
  end
  alter Va dc=1.81
  op
  let current_high = i(Va)
  set high = $&current_high
  alter Va dc=1.79
  op
  let resistance = 0.02/abs($high - i(Va))
  echo "r_bit$bit = $&resistance"
  if $bit < 6
    alter V$bit dc=0
  end
end

* one closed switch at the middle of the swing
op
let ron = 0.01/abs(i(Vdiff))
echo "ron = $&ron"

* capacitance of the closed switch with both terminals driven, then of one open terminal
alter Vcm acmag=1
ac lin 1 100k 100k
let con = imag(-i(Vcm))/(2*pi*frequency)
echo "con = $&con"
alter Vcm acmag=0
alter Vopen acmag=1
ac lin 1 100k 100k
let coff = imag(-i(Vopen))/(2*pi*frequency)
echo "coff = $&coff"
quit
.endc
.end
