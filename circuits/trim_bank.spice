* R2 trim bank

.subckt trim_bank vdd vss a b t0 t1 t2 t3 t4 t5

* fixed part, 27 units plus a 0.74-unit trim piece for 44.0k
Xfixed1 a fixed_1 vss trim_bank_unit
Xfixed2 fixed_1 fixed_2 vss trim_bank_unit
Xfixed3 fixed_2 fixed_3 vss trim_bank_unit
Xfixed4 fixed_3 fixed_4 vss trim_bank_unit
Xfixed5 fixed_4 fixed_5 vss trim_bank_unit
Xfixed6 fixed_5 fixed_6 vss trim_bank_unit
Xfixed7 fixed_6 fixed_7 vss trim_bank_unit
Xfixed8 fixed_7 fixed_8 vss trim_bank_unit
Xfixed9 fixed_8 fixed_9 vss trim_bank_unit
Xfixed10 fixed_9 fixed_10 vss trim_bank_unit
Xfixed11 fixed_10 fixed_11 vss trim_bank_unit
Xfixed12 fixed_11 fixed_12 vss trim_bank_unit
Xfixed13 fixed_12 fixed_13 vss trim_bank_unit
Xfixed14 fixed_13 fixed_14 vss trim_bank_unit
Xfixed15 fixed_14 fixed_15 vss trim_bank_unit
Xfixed16 fixed_15 fixed_16 vss trim_bank_unit
Xfixed17 fixed_16 fixed_17 vss trim_bank_unit
Xfixed18 fixed_17 fixed_18 vss trim_bank_unit
Xfixed19 fixed_18 fixed_19 vss trim_bank_unit
Xfixed20 fixed_19 fixed_20 vss trim_bank_unit
Xfixed21 fixed_20 fixed_21 vss trim_bank_unit
Xfixed22 fixed_21 fixed_22 vss trim_bank_unit
Xfixed23 fixed_22 fixed_23 vss trim_bank_unit
Xfixed24 fixed_23 fixed_24 vss trim_bank_unit
Xfixed25 fixed_24 fixed_25 vss trim_bank_unit
Xfixed26 fixed_25 fixed_26 vss trim_bank_unit
Xfixed27 fixed_26 fixed_27 vss trim_bank_unit
XRTRIM fixed_27 tap5 vss rppd w=1u l=4.3u ; 1.17k, same width as the unit

* Order the segments from large at the fixed part to small at b. Keep b on out, so that
* closed switches sit near out and their gate capacitance stays off the middle of R2.

* segment 5, 32 units
Xseg5_1 tap5 seg5_1 vss trim_bank_unit
Xseg5_2 seg5_1 seg5_2 vss trim_bank_unit
Xseg5_3 seg5_2 seg5_3 vss trim_bank_unit
Xseg5_4 seg5_3 seg5_4 vss trim_bank_unit
Xseg5_5 seg5_4 seg5_5 vss trim_bank_unit
Xseg5_6 seg5_5 seg5_6 vss trim_bank_unit
Xseg5_7 seg5_6 seg5_7 vss trim_bank_unit
Xseg5_8 seg5_7 seg5_8 vss trim_bank_unit
Xseg5_9 seg5_8 seg5_9 vss trim_bank_unit
Xseg5_10 seg5_9 seg5_10 vss trim_bank_unit
Xseg5_11 seg5_10 seg5_11 vss trim_bank_unit
Xseg5_12 seg5_11 seg5_12 vss trim_bank_unit
Xseg5_13 seg5_12 seg5_13 vss trim_bank_unit
Xseg5_14 seg5_13 seg5_14 vss trim_bank_unit
Xseg5_15 seg5_14 seg5_15 vss trim_bank_unit
Xseg5_16 seg5_15 seg5_16 vss trim_bank_unit
Xseg5_17 seg5_16 seg5_17 vss trim_bank_unit
Xseg5_18 seg5_17 seg5_18 vss trim_bank_unit
Xseg5_19 seg5_18 seg5_19 vss trim_bank_unit
Xseg5_20 seg5_19 seg5_20 vss trim_bank_unit
Xseg5_21 seg5_20 seg5_21 vss trim_bank_unit
Xseg5_22 seg5_21 seg5_22 vss trim_bank_unit
Xseg5_23 seg5_22 seg5_23 vss trim_bank_unit
Xseg5_24 seg5_23 seg5_24 vss trim_bank_unit
Xseg5_25 seg5_24 seg5_25 vss trim_bank_unit
Xseg5_26 seg5_25 seg5_26 vss trim_bank_unit
Xseg5_27 seg5_26 seg5_27 vss trim_bank_unit
Xseg5_28 seg5_27 seg5_28 vss trim_bank_unit
Xseg5_29 seg5_28 seg5_29 vss trim_bank_unit
Xseg5_30 seg5_29 seg5_30 vss trim_bank_unit
Xseg5_31 seg5_30 seg5_31 vss trim_bank_unit
Xseg5_32 seg5_31 tap4 vss trim_bank_unit
Xswitch5 tap5 tap4 t5 vdd vss trim_bank_switch

* segment 4, 16 units
Xseg4_1 tap4 seg4_1 vss trim_bank_unit
Xseg4_2 seg4_1 seg4_2 vss trim_bank_unit
Xseg4_3 seg4_2 seg4_3 vss trim_bank_unit
Xseg4_4 seg4_3 seg4_4 vss trim_bank_unit
Xseg4_5 seg4_4 seg4_5 vss trim_bank_unit
Xseg4_6 seg4_5 seg4_6 vss trim_bank_unit
Xseg4_7 seg4_6 seg4_7 vss trim_bank_unit
Xseg4_8 seg4_7 seg4_8 vss trim_bank_unit
Xseg4_9 seg4_8 seg4_9 vss trim_bank_unit
Xseg4_10 seg4_9 seg4_10 vss trim_bank_unit
Xseg4_11 seg4_10 seg4_11 vss trim_bank_unit
Xseg4_12 seg4_11 seg4_12 vss trim_bank_unit
Xseg4_13 seg4_12 seg4_13 vss trim_bank_unit
Xseg4_14 seg4_13 seg4_14 vss trim_bank_unit
Xseg4_15 seg4_14 seg4_15 vss trim_bank_unit
Xseg4_16 seg4_15 tap3 vss trim_bank_unit
Xswitch4 tap4 tap3 t4 vdd vss trim_bank_switch

* segment 3, 8 units
Xseg3_1 tap3 seg3_1 vss trim_bank_unit
Xseg3_2 seg3_1 seg3_2 vss trim_bank_unit
Xseg3_3 seg3_2 seg3_3 vss trim_bank_unit
Xseg3_4 seg3_3 seg3_4 vss trim_bank_unit
Xseg3_5 seg3_4 seg3_5 vss trim_bank_unit
Xseg3_6 seg3_5 seg3_6 vss trim_bank_unit
Xseg3_7 seg3_6 seg3_7 vss trim_bank_unit
Xseg3_8 seg3_7 tap2 vss trim_bank_unit
Xswitch3 tap3 tap2 t3 vdd vss trim_bank_switch

* segment 2, 4 units
Xseg2_1 tap2 seg2_1 vss trim_bank_unit
Xseg2_2 seg2_1 seg2_2 vss trim_bank_unit
Xseg2_3 seg2_2 seg2_3 vss trim_bank_unit
Xseg2_4 seg2_3 tap1 vss trim_bank_unit
Xswitch2 tap2 tap1 t2 vdd vss trim_bank_switch

* segment 1, 2 units
Xseg1_1 tap1 seg1_1 vss trim_bank_unit
Xseg1_2 seg1_1 tap0 vss trim_bank_unit
Xswitch1 tap1 tap0 t1 vdd vss trim_bank_switch

* segment 0, 1 unit
Xseg0_1 tap0 b vss trim_bank_unit
Xswitch0 tap0 b t0 vdd vss trim_bank_switch

* wire-load estimates
CW0 tap0 vss 5f
CW1 tap1 vss 5f
CW2 tap2 vss 5f
CW3 tap3 vss 5f
CW4 tap4 vss 5f
CW5 tap5 vss 5f
.ends trim_bank

.subckt trim_bank_unit p m vss
XR p m vss rppd w=1u l=5.9u ; 1.587k unit, 5.8 squares plus contacts
.ends trim_bank_unit

* Closed while t is low, so a high t puts its segment in series.
.subckt trim_bank_switch p m t vdd vss
XMP p t m vdd sg13_hv_pmos w=128u l=0.4u ng=16    ; with XMN, Ron under 100 Ohm at slow, bulk on vdd
XMN p t_bar m vss sg13_hv_nmos w=40u l=0.45u ng=8 ; covers the 1.36 V end where XMP is weakest
XMIP t_bar t vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ; local inverter, drives one gate
XMIN t_bar t vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; minimum pull-down
CW1 t_bar vss 3f ; wire-load estimate
.ends trim_bank_switch
