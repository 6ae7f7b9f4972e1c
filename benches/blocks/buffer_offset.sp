bianco-sine buffer offset
* The buffer's input-referred offset moves out's DC level one for one,
* and the amplitude loop holds out's positive peak at vref.
* The buffer is drawn inside the core, so this bench reads its schematic.
.include ../../circuits/buffer.spice

Vdd vdd 0 {vdd}
Ib 0 ib 5u
Rib ib 0 10Meg

* Feed z and vmid through their Thevenin resistances in the core
Vmid mid 0 1.8
Rz mid z 80k
Rv mid vmid 160k

* Load out with the sensor, R2 at its lowest code and the gates
Xbuf vdd 0 z vmid vmid out ib buffer
Cload out 0 10p
Rload out 0 100k
Rtrim out mid 44k
Cgates out 0 0.3p

.control
op
let buffer_offset_mv = 1000*(v(out) - v(z))
print buffer_offset_mv
quit
.endc
.end
