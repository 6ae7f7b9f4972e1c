* Comparator with hysteresis

.subckt comparator vdd vss inp inn outp ib

* Mirror ib, 1 uA per unit of 2u/2u
XMbias ib ib vss vss sg13_hv_nmos w=4u l=2u ng=2            ; two units take the 2 uA of ib
XMtail tail ib vss vss sg13_hv_nmos w=2u l=2u ng=1          ; one unit, 1 uA

* Steer the tail with the inputs
XMin_p left inp tail vss sg13_hv_nmos w=4u l=1u ng=1        ; small gate, because its charge kicks back into vmid
XMin_n right inn tail vss sg13_hv_nmos w=4u l=1u ng=1       ; matched to XMin_p

* Decide with hysteresis, cross-coupled loads at 4/3 of the diodes.
* The 1 uA tail and the MIM capacitors on left and right stretch the regenerative
* flip (left - right through +-50 mV) to 34 to 42 ns over the corners. A flip inside
* one simulator step collapsed ngspice's timestep right after it. At 100 kHz the
* slower decision costs only a fixed delay of about 0.6 us.
XMdiode_l left left vdd vdd sg13_hv_pmos w=3u l=1u ng=3      ; three units of 1u/1u
XMdiode_r right right vdd vdd sg13_hv_pmos w=3u l=1u ng=3    ; three units
XMcross_l left right vdd vdd sg13_hv_pmos w=4u l=1u ng=4     ; four units
XMcross_r right left vdd vdd sg13_hv_pmos w=4u l=1u ng=4     ; four units
XCleft left vss cap_cmim w=14u l=14u                          ; 0.29 pF, slows the flip
XCright right vss cap_cmim w=14u l=14u                        ; matches XCleft

* Convert to single-ended at a third of the decision current
XMout_l mirror left vdd vdd sg13_hv_pmos w=1u l=1u ng=1      ; one unit, copies a third of the left diode
XMout_r stage right vdd vdd sg13_hv_pmos w=1u l=1u ng=1      ; one unit, copies a third of the right diode
XMmirror_d mirror mirror vss vss sg13_hv_nmos w=1u l=1u ng=1 ; small, for the stage's small current
XMmirror_o stage mirror vss vss sg13_hv_nmos w=1u l=1u ng=1  ; small, for the stage's small current

* Hold stage low while ib is zero, so that the buffer sees a logic level
* and draws no crowbar current
XMidle_pull idle vss vdd vdd sg13_hv_pmos w=0.5u l=40u      ; weak, about 0.2 uA against the bias sense
XMidle_sense idle ib vss vss sg13_hv_nmos w=2u l=1u          ; pulls idle low whenever ib flows
XMidle_clamp stage idle vss vss sg13_hv_nmos w=1u l=0.45u    ; minimum, holds a node only

* Buffer the output with three inverters whose edges are limited by 1 MOhm in
* each source. A plain inverter switches in about 1 ns, and once stage passed
* buf1's threshold buf1, buf2, outp and sq all switched inside one simulator
* step, from which ngspice found no next step. Each stage now slews at about
* 2.5 uA into 0.1 pF, outp 0.2 to 0.47 us an edge over the corners, which also
* keeps the edges' supply current small beside the sine. The level-down inverter
* switches near 0.6 V of outp's slow edge, so sq falls 0.15 to 0.32 us earlier
* after a crossing than it rises, which takes its duty cycle to 46.8 to 48.5%
* at the corners (comparator bench).
* With edges this slow, the whole-chip runs follow them at trtol=3 after the start.
XMbuf1_n buf1 stage buf1_ns vss sg13_hv_nmos w=0.5u l=2u     ; long, the 1 MOhm sets the current
XMbuf1_p buf1 stage buf1_ps vdd sg13_hv_pmos w=1u l=2u       ; twice the NMOS for a centred threshold
XRbuf1_n buf1_ns vss vss rhigh w=0.5u l=340u                 ; 1 MOhm, 2.5 uA at most
XRbuf1_p vdd buf1_ps vss rhigh w=0.5u l=340u                 ; 1 MOhm, matches XRbuf1_n
XCbuf1 buf1 vss cap_cmim w=8.2u l=8.2u                       ; 0.1 pF sets the slew
XMbuf2_n buf2 buf1 buf2_ns vss sg13_hv_nmos w=1u l=0.45u     ; minimum, the 1 MOhm sets the current
XMbuf2_p buf2 buf1 buf2_ps vdd sg13_hv_pmos w=2u l=0.4u      ; twice the NMOS
XRbuf2_n buf2_ns vss vss rhigh w=0.5u l=340u                 ; 1 MOhm
XRbuf2_p vdd buf2_ps vss rhigh w=0.5u l=340u                 ; 1 MOhm
XCbuf2 buf2 vss cap_cmim w=8.2u l=8.2u                       ; 0.1 pF sets the slew
XMbuf3_n outp buf2 buf3_ns vss sg13_hv_nmos w=2u l=0.45u     ; drives the level-down inverter and the wire
XMbuf3_p outp buf2 buf3_ps vdd sg13_hv_pmos w=4u l=0.4u      ; twice the NMOS
XRbuf3_n buf3_ns vss vss rhigh w=0.5u l=340u                 ; 1 MOhm
XRbuf3_p vdd buf3_ps vss rhigh w=0.5u l=340u                 ; 1 MOhm
XCbuf3 outp vss cap_cmim w=5.8u l=5.8u                       ; 50 fF beside the level-down gates and the wire

* Wire-load estimates
Cw_tail tail vss 10f
Cw_left left vss 20f
Cw_right right vss 20f
Cw_mirror mirror vss 10f
Cw_stage stage vss 10f
Cw_idle idle vss 3f
Cw_ib ib vss 10f
Cw_buf1 buf1 vss 10f
Cw_buf2 buf2 vss 10f

.ends comparator
