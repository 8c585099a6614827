* Supply-ratio bias generator
.subckt bias vbn vbp vhold vlo vhi vdd vss

* reference ladder, fifteen equal units
XL1 vss l1 vss rppd w=1u l=10u
XL2 l1 l2 vss rppd w=1u l=10u
XL3 l2 l3 vss rppd w=1u l=10u
XL4 l3 l4 vss rppd w=1u l=10u
XL5 l4 vlo vss rppd w=1u l=10u
XL6 vlo vhold vss rppd w=1u l=10u
XL7 vhold l7 vss rppd w=1u l=10u
XL8 l7 l8 vss rppd w=1u l=10u
XL9 l8 l9 vss rppd w=1u l=10u
XL10 l9 vhi vss rppd w=1u l=10u
XL11 vhi l11 vss rppd w=1u l=10u
XL12 l11 l12 vss rppd w=1u l=10u
XL13 l12 l13 vss rppd w=1u l=10u
XL14 l13 l14 vss rppd w=1u l=10u
XL15 l14 vdd vss rppd w=1u l=10u

* tap decoupling
* The comparators kick back a few fF each, and the hold switch shares charge with vctrl.
XC1 vlo vss cap_cmim w=20u l=20u
XC2 vhi vss cap_cmim w=20u l=20u
XC3 vhold vss cap_cmim w=20u l=20u

* set point, 7/15 vdd
* It has its own divider so that the hold switch, which loads vhold while C1
* charges, can't move the bias current.
XD1 vss d1 vss rppd w=1u l=20u
XD2 d1 d2 vss rppd w=1u l=20u
XD3 d2 d3 vss rppd w=1u l=20u
XD4 d3 d4 vss rppd w=1u l=20u
XD5 d4 d5 vss rppd w=1u l=20u
XD6 d5 d6 vss rppd w=1u l=20u
XD7 d6 vset vss rppd w=1u l=20u
XD8 vset d8 vss rppd w=1u l=20u
XD9 d8 d9 vss rppd w=1u l=20u
XD10 d9 d10 vss rppd w=1u l=20u
XD11 d10 d11 vss rppd w=1u l=20u
XD12 d11 d12 vss rppd w=1u l=20u
XD13 d12 d13 vss rppd w=1u l=20u
XD14 d13 d14 vss rppd w=1u l=20u
XD15 d14 vdd vss rppd w=1u l=20u
XC5 vset vss cap_cmim w=20u l=20u

* set resistor, 50 uA
XR1 vx rs vss rppd w=2u l=42.5u
XR2 rs vss vss rppd w=2u l=42.5u

* error amplifier
XM1 pd vx tail vss sg13_lv_nmos w=4u l=0.5u
XM2 gate vset tail vss sg13_lv_nmos w=4u l=0.5u
XM3 pd pd vdd vdd sg13_lv_pmos w=0.5u l=0.5u
XM4 gate pd vdd vdd sg13_lv_pmos w=0.5u l=0.5u
XM5 tail vbn vss vss sg13_lv_nmos w=0.5u l=0.5u

* compensation, dominant pole at the pass gate
XC4 vdd gate cap_cmim w=40u l=40u

* pass device and copy into the NMOS reference
XM6 vx gate vdd vdd sg13_lv_pmos w=5u l=0.5u
XM7 vbn gate vdd vdd sg13_lv_pmos w=10u l=0.5u

* NMOS reference, 100 uA
XM8 vbn vbn vss vss sg13_lv_nmos w=5u l=0.5u

* PMOS reference, 100 uA
XM9 vbp vbn vss vss sg13_lv_nmos w=5u l=0.5u
XM10 vbp vbp vdd vdd sg13_lv_pmos w=10u l=0.5u

* start-up
* The kick pulls the pass gate low until vbn rises, because with no current the
* amplifier tail is off and the loop can rest there.
XM11 kick vss vdd vdd sg13_lv_pmos w=0.15u l=10u
XM12 kick vbn vss vss sg13_lv_nmos w=1u l=0.5u
XM13 gate kick vss vss sg13_lv_nmos w=0.5u l=1u
.ends bias
