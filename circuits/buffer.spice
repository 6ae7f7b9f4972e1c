* VD-DIBA output buffer

.subckt buffer vdd vss z v ref out ib
* close the feedback pair on the output pin
Xcore vdd vss z v ref out out ib buffer_core
.ends buffer

* The feedback gate (sense) has its own pin so that a testbench can break the loop there.
.subckt buffer_core vdd vss z v ref out sense ib

* bias mirror
XMB ib ib vss vss sg13_hv_nmos w=16u l=8u ng=2        ; 5 uA reference, long L for tail matching
XMTZ src_z ib vss vss sg13_hv_nmos w=24u l=8u ng=3    ; 7.5 uA tail, saturates with 0.36 V at slow
XMTV src_v ib vss vss sg13_hv_nmos w=24u l=8u ng=3    ; matches XMTZ
XMTR src_ref ib vss vss sg13_hv_nmos w=24u l=8u ng=3  ; matches XMTZ
XMTO src_out ib vss vss sg13_hv_nmos w=24u l=8u ng=3  ; matches XMTZ

* input pair on z and v
XM1 drive z src_z vss sg13_hv_nmos w=20u l=2u ng=2    ; area for offset, Cgs bootstrapped by the source
XM2 mirror v src_v vss sg13_hv_nmos w=20u l=2u ng=2   ; matches XM1
XRA src_z src_v vss rppd w=0.5u l=236u                ; 120k, 0.6 V peak steers only 60% of a tail

* feedback pair on sense and ref
XM3 drive ref src_ref vss sg13_hv_nmos w=20u l=2u ng=2    ; matches XM1
XM4 mirror sense src_out vss sg13_hv_nmos w=20u l=2u ng=2 ; matches XM1
XRB src_ref src_out vss rppd w=0.5u l=236u                ; matches XRA, sets the unity gain

* cascoded mirror load
XM5 mirror_source mirror vdd vdd sg13_hv_pmos w=16u l=4u ng=2          ; 15 uA, area trades matching against the mirror pole
XM6 drive_source mirror vdd vdd sg13_hv_pmos w=16u l=4u ng=2           ; matches XM5
XM7 mirror cascode_bias mirror_source vdd sg13_hv_pmos w=24u l=1u ng=4 ; low-voltage cascode
XM8 drive cascode_bias drive_source vdd sg13_hv_pmos w=24u l=1u ng=4   ; matches XM7, also the compensation current buffer

* cascode bias
XMCN cascode_bias ib vss vss sg13_hv_nmos w=8u l=8u ng=1          ; 2.5 uA
XMCP cascode_bias cascode_bias vdd vdd sg13_hv_pmos w=2u l=5u ng=1 ; weak diode, about 0.35 V across XM5 and XM6

* output stage
XMO out drive vdd vdd sg13_hv_pmos w=18u l=0.4u ng=3  ; 58 uA at tt, high density leaves headroom for XM6 and XM8
XMS out ib vss vss sg13_hv_nmos w=128u l=8u ng=16     ; 40 uA, covers the R2 current and sets the output pole

* compensation
* Feed the compensation current into the cascode source (Ahuja) to avoid the Miller right-half-plane zero.
* The series resistor adds a left-half-plane zero near the output pole.
XRC compensation drive_source vss rppd w=0.5u l=65u   ; 34k, places the zero for the margin at fast
XCC out compensation cap_cmim w=13u l=13u             ; 250 fF, sets the loop unity-gain frequency

* power-down clamp
* Without ib the rhigh pull-up sets hold high, and XMG4 then ties drive to vdd so that the
* output device cannot float on and load vdd.
XMG1 hold ib vss vss sg13_hv_nmos w=16u l=8u ng=2        ; 5 uA, beats the pull-up at every corner
XRG vdd hold vss rhigh w=0.5u l=930u                     ; about 3 MOhm, 1 uA while enabled
XMG2 release hold vdd vdd sg13_hv_pmos w=1u l=1u ng=1    ; minimum inverter
XMG3 release hold vss vss sg13_hv_nmos w=1u l=1u ng=1    ; minimum inverter
XMG4 drive release vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; holds the output device off without ib

* wire-load estimates
CW1 drive vss 10f
CW2 mirror vss 10f
CW3 drive_source vss 5f
CW4 out vss 20f
CW5 src_z vss 5f
CW6 src_v vss 5f
CW7 src_ref vss 5f
CW8 src_out vss 5f
.ends buffer_core
