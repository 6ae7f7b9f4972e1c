* Variable-gm transconductor

.subckt transconductor vdd vss inp inn z vctl vmid ib
* close the input loops and the vmid buffer on their own nodes
Xcore vdd vss inp inn z vctl vmid ib src_p src_n buf src_p src_n buf transconductor_core
.ends transconductor

* The feedback gates (sense_p, sense_n, sense_buf) have their own pins so that a
* testbench can break each loop there.
.subckt transconductor_core vdd vss inp inn z vctl vmid ib src_p src_n buf sense_p sense_n sense_buf

* Bias lines from ib
XMNIB ib ib vss vss sg13_hv_nmos w=10u l=2u ng=5 ; five 1 uA units, sets every NMOS bias
XMNRP pbias ib vss vss sg13_hv_nmos w=2u l=2u ; one unit for the PMOS bias diode
XMPRP pbias pbias vdd vdd sg13_hv_pmos w=2u l=4u ; small W/L so the switch below sees a large Vsg

* Input loops with split tails
* Each side is a two-stage loop that forces src to its input, so the
* degeneration sees exactly v(inp) - v(inn) and the body effect of the
* input devices drops out of the gain.
XMTP src_p ib vss vss sg13_hv_nmos w=15u l=4u ng=4 ; about 4 uA, long for tail matching
XMTN src_n ib vss vss sg13_hv_nmos w=15u l=4u ng=4 ; matches XMTP
XMOTP ota_p ib vss vss sg13_hv_nmos w=5u l=2u ng=5 ; 2.5 uA error-amplifier tail, sets the loop bandwidth
XMOTN ota_n ib vss vss sg13_hv_nmos w=5u l=2u ng=5 ; matches XMOTP
XM1AP ctl_p inp ota_p vss sg13_hv_nmos w=8u l=4u ng=2 ; weak inversion for gm, area for offset
XM1BP od_p sense_p ota_p vss sg13_hv_nmos w=8u l=4u ng=2 ; matches XM1AP
XM1AN ctl_n inn ota_n vss sg13_hv_nmos w=8u l=4u ng=2 ; matches XM1AP
XM1BN od_n sense_n ota_n vss sg13_hv_nmos w=8u l=4u ng=2 ; matches XM1AP
XMLDP od_p od_p vdd vdd sg13_hv_pmos w=1.5u l=1.5u ; 1.25 uA load, W/L 1 for offset, short so its mirror pole stays far above the loop crossover
XMLMP ctl_p od_p vdd vdd sg13_hv_pmos w=1.5u l=1.5u ; matches XMLDP
XMLDN od_n od_n vdd vdd sg13_hv_pmos w=1.5u l=1.5u ; matches XMLDP
XMLMN ctl_n od_n vdd vdd sg13_hv_pmos w=1.5u l=1.5u ; matches XMLDP

* Loop compensation
* The caps return to the degeneration centre, which is quiet for the
* differential signal and moves with the common mode, so they split the
* poles of the common-mode loop and only load ctl for the differential one.
* The series resistors add a zero near the common-mode crossover.
XRZP ctl_p cz_p vss rppd w=0.5u l=44.2u ; 23k
XRZN ctl_n cz_n vss rppd w=0.5u l=44.2u ; matches XRZP
XCCP cz_p deg_mid cap_cmim w=11.5u l=11.5u ; 0.2 pF, a larger one raised the current THD at low gm
XCCN cz_n deg_mid cap_cmim w=11.5u l=11.5u ; matches XCCP

* Degeneration
XRSP src_p deg_mid vss rppd w=0.5u l=56.3u ; half of 58.5k, sets gm_max = 4/Rs
XRSN deg_mid src_n vss rppd w=0.5u l=56.3u ; other half

* Feedback devices and their copies into the fold nodes
XM2P casc_p ctl_p vdd vdd sg13_hv_pmos w=16u l=1u ng=2 ; carries tail plus signal, 1 to 8 uA, short for gm over gate capacitance
XM2N casc_n ctl_n vdd vdd sg13_hv_pmos w=16u l=1u ng=2 ; matches XM2P
XMC2P src_p com casc_p vdd sg13_hv_pmos w=40u l=1u ng=4 ; holds casc_p near the fold voltage
XMC2N src_n com casc_n vdd sg13_hv_pmos w=40u l=1u ng=4 ; matches XMC2P
XM3P fold_p ctl_p vdd vdd sg13_hv_pmos w=32u l=1u ng=4 ; twice XM2P, current gain of 2
XM3N fold_n ctl_n vdd vdd sg13_hv_pmos w=32u l=1u ng=4 ; matches XM3P

* Steering pairs
XMSOP z out fold_p vdd sg13_hv_pmos w=120u l=1u ng=12 ; wide for weak inversion, 12 fingers cap z
XMSDP vss dump fold_p vdd sg13_hv_pmos w=120u l=1u ng=12 ; matches XMSOP
XMSON mir_in out fold_n vdd sg13_hv_pmos w=120u l=1u ng=12 ; matches XMSOP
XMSDN vss dump fold_n vdd sg13_hv_pmos w=120u l=1u ng=12 ; matches XMSOP

* Output mirror
XMNCI mir_in mir_in mir_mid vss sg13_hv_nmos w=14.4u l=3.6u ng=2 ; cascode, area for offset against the mirror's phase lag
XMNBI mir_mid mir_mid vss vss sg13_hv_nmos w=14.4u l=3.6u ng=2 ; W/L 4 keeps z usable down to 1.36 V at slow
XMNCO z mir_in mir_out vss sg13_hv_nmos w=14.4u l=3.6u ng=2 ; matches XMNCI
XMNBO mir_out mir_mid vss vss sg13_hv_nmos w=14.4u l=3.6u ng=2 ; matches XMNBI

* Steering common level
* The replica follows the steering Vsg over corners, so the fold nodes sit
* about 0.36 V below vdd and the z-side steering device keeps its headroom.
XMPSW sw_top pbias vdd vdd sg13_hv_pmos w=8u l=0.4u ; cuts this branch when ib is zero
XRGC sw_top rep_top vss rppd w=0.5u l=700u ; 364k, drop across the fold sources
XMPREP rep_top com com vdd sg13_hv_pmos w=30u l=1u ng=3 ; steering current density at 1 uA
XMNREP com ib vss vss sg13_hv_nmos w=2u l=2u ; one unit

* Reference buffer for vmid
XMBT btail ib vss vss sg13_hv_nmos w=4u l=2u ng=2 ; 2 uA tail
XMB1 bdiode vmid btail vss sg13_hv_nmos w=4u l=2u ; gate only on vmid
XMB2 buf sense_buf btail vss sg13_hv_nmos w=4u l=2u ; matches XMB1
XMB3 bdiode bdiode vdd vdd sg13_hv_pmos w=4u l=4u ; mirror load, long for gain
XMB4 buf bdiode vdd vdd sg13_hv_pmos w=4u l=4u ; matches XMB3
XRT1 buf tap vss rhigh w=0.5u l=147u ; tap at 5/6 of vmid, the 1.5 V steering centre
XRT2 tap tap_low vss rhigh w=0.5u l=735u ; five times XRT1
XMNTSW tap_low ib vss vss sg13_hv_nmos w=10u l=0.45u ; opens the divider when ib is zero

* Steering gate networks
* Both gates are the same weighted sum of com and one input (vctl or the
* tap), so com cancels and the gate difference is 0.085 (vctl - 1.5 V).
XRCTL vctl dump vss rhigh w=0.5u l=735u ; about 2.4 MOhm load on vctl with XRGD
XRGD com dump vss rhigh w=0.5u l=68u ; sets the 0.085 V/V attenuation
XRGO com out vss rhigh w=0.5u l=68u ; matches XRGD
XRTAP tap out vss rhigh w=0.5u l=613u ; plus the tap source resistance, matches XRCTL

* Power-down clamp
* Without ib the degeneration and its cascodes form an island that only junction
* leakage sets, at times above vdd, so the operating point failed to converge.
* The clamp turns the feedback devices off and ties the island to vss.
XMIDP idle vss vdd vdd sg13_hv_pmos w=0.5u l=40u ; weak, about 0.2 uA against the sense
XMIDN idle ib vss vss sg13_hv_nmos w=2u l=1u ; pulls idle low whenever ib flows
XMRNP run idle vdd vdd sg13_hv_pmos w=2u l=0.4u ; inverter, minimum logic
XMRNN run idle vss vss sg13_hv_nmos w=1u l=0.45u ; inverter, minimum logic
XMOFP ctl_p run vdd vdd sg13_hv_pmos w=1u l=0.4u ; minimum, holds a gate line
XMOFN ctl_n run vdd vdd sg13_hv_pmos w=1u l=0.4u ; minimum, holds a gate line
XMIDC deg_mid idle vss vss sg13_hv_nmos w=1u l=0.45u ; minimum, holds the island

* Wire-load estimates
CWI idle vss 3f
CWR run vss 3f
* src carries 20 fF beyond its wire estimate, for the long degeneration wiring.
CWZ z vss 10f
CWFP fold_p vss 10f
CWFN fold_n vss 10f
CWCP ctl_p vss 10f
CWCN ctl_n vss 10f
CWSP src_p vss 30f
CWSN src_n vss 30f
CWOP od_p vss 5f
CWON od_n vss 5f
CWDM deg_mid vss 5f
CWMI mir_in vss 10f

.ends transconductor_core
