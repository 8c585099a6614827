* Supply-ratio bias generator
.subckt bias vbn vbp vhold vlo vhi vdd vss

* reference ladder, thirty equal units
* The window taps sit at 11/30 and 19/30 of vdd, where the oscillator gain stays within
* the loop's range on every band, and vhold a quarter into the window at 13/30.
XL1 vss l1 vss rppd w=1u l=5u $ 1.33 kohm unit, 30 uA in the ladder
XL2 l1 l2 vss rppd w=1u l=5u $ 1.33 kohm unit, 30 uA in the ladder
XL3 l2 l3 vss rppd w=1u l=5u $ 1.33 kohm unit, 30 uA in the ladder
XL4 l3 l4 vss rppd w=1u l=5u $ 1.33 kohm unit, 30 uA in the ladder
XL5 l4 l5 vss rppd w=1u l=5u $ 1.33 kohm unit, 30 uA in the ladder
XL6 l5 l6 vss rppd w=1u l=5u $ 1.33 kohm unit, 30 uA in the ladder
XL7 l6 l7 vss rppd w=1u l=5u $ 1.33 kohm unit, 30 uA in the ladder
XL8 l7 l8 vss rppd w=1u l=5u $ 1.33 kohm unit, 30 uA in the ladder
XL9 l8 l9 vss rppd w=1u l=5u $ 1.33 kohm unit, 30 uA in the ladder
XL10 l9 l10 vss rppd w=1u l=5u $ 1.33 kohm unit, 30 uA in the ladder
XL11 l10 vlo vss rppd w=1u l=5u $ 1.33 kohm unit, 30 uA in the ladder
XL12 vlo l12 vss rppd w=1u l=5u $ 1.33 kohm unit, 30 uA in the ladder
XL13 l12 vhold vss rppd w=1u l=5u $ 1.33 kohm unit, 30 uA in the ladder
XL14 vhold l14 vss rppd w=1u l=5u $ 1.33 kohm unit, 30 uA in the ladder
XL15 l14 l15 vss rppd w=1u l=5u $ 1.33 kohm unit, 30 uA in the ladder
XL16 l15 l16 vss rppd w=1u l=5u $ 1.33 kohm unit, 30 uA in the ladder
XL17 l16 l17 vss rppd w=1u l=5u $ 1.33 kohm unit, 30 uA in the ladder
XL18 l17 l18 vss rppd w=1u l=5u $ 1.33 kohm unit, 30 uA in the ladder
XL19 l18 vhi vss rppd w=1u l=5u $ 1.33 kohm unit, 30 uA in the ladder
XL20 vhi l20 vss rppd w=1u l=5u $ 1.33 kohm unit, 30 uA in the ladder
XL21 l20 l21 vss rppd w=1u l=5u $ 1.33 kohm unit, 30 uA in the ladder
XL22 l21 l22 vss rppd w=1u l=5u $ 1.33 kohm unit, 30 uA in the ladder
XL23 l22 l23 vss rppd w=1u l=5u $ 1.33 kohm unit, 30 uA in the ladder
XL24 l23 l24 vss rppd w=1u l=5u $ 1.33 kohm unit, 30 uA in the ladder
XL25 l24 l25 vss rppd w=1u l=5u $ 1.33 kohm unit, 30 uA in the ladder
XL26 l25 l26 vss rppd w=1u l=5u $ 1.33 kohm unit, 30 uA in the ladder
XL27 l26 l27 vss rppd w=1u l=5u $ 1.33 kohm unit, 30 uA in the ladder
XL28 l27 l28 vss rppd w=1u l=5u $ 1.33 kohm unit, 30 uA in the ladder
XL29 l28 l29 vss rppd w=1u l=5u $ 1.33 kohm unit, 30 uA in the ladder
XL30 l29 vdd vss rppd w=1u l=5u $ 1.33 kohm unit, 30 uA in the ladder

* tap decoupling
* The comparators kick back a few fF each, and the hold switch shares charge with vctrl.
XC1 vlo vss cap_cmim w=20u l=20u $ 0.6 pF, kickback under 1 mV
XC2 vhi vss cap_cmim w=20u l=20u $ 0.6 pF, kickback under 1 mV
XC3 vhold vss cap_cmim w=20u l=20u $ 0.6 pF against hold charge sharing

* set point, 7/15 vdd
* It has its own divider so that the hold switch, which loads vhold while C1
* charges, can't move the bias current.
XD1 vss d1 vss rppd w=1u l=20u $ 5.3 kohm unit, 15 uA in the set divider
XD2 d1 d2 vss rppd w=1u l=20u $ 5.3 kohm unit, 15 uA in the set divider
XD3 d2 d3 vss rppd w=1u l=20u $ 5.3 kohm unit, 15 uA in the set divider
XD4 d3 d4 vss rppd w=1u l=20u $ 5.3 kohm unit, 15 uA in the set divider
XD5 d4 d5 vss rppd w=1u l=20u $ 5.3 kohm unit, 15 uA in the set divider
XD6 d5 d6 vss rppd w=1u l=20u $ 5.3 kohm unit, 15 uA in the set divider
XD7 d6 vset vss rppd w=1u l=20u $ 5.3 kohm unit, 15 uA in the set divider
XD8 vset d8 vss rppd w=1u l=20u $ 5.3 kohm unit, 15 uA in the set divider
XD9 d8 d9 vss rppd w=1u l=20u $ 5.3 kohm unit, 15 uA in the set divider
XD10 d9 d10 vss rppd w=1u l=20u $ 5.3 kohm unit, 15 uA in the set divider
XD11 d10 d11 vss rppd w=1u l=20u $ 5.3 kohm unit, 15 uA in the set divider
XD12 d11 d12 vss rppd w=1u l=20u $ 5.3 kohm unit, 15 uA in the set divider
XD13 d12 d13 vss rppd w=1u l=20u $ 5.3 kohm unit, 15 uA in the set divider
XD14 d13 d14 vss rppd w=1u l=20u $ 5.3 kohm unit, 15 uA in the set divider
XD15 d14 vdd vss rppd w=1u l=20u $ 5.3 kohm unit, 15 uA in the set divider
XC5 vset vss cap_cmim w=20u l=20u $ 0.6 pF, filters the set point

* set resistor, 50 uA
XR1 vx rs vss rppd w=2u l=42.5u $ half the 11.1 kohm set resistor
XR2 rs vss vss rppd w=2u l=42.5u $ half the 11.1 kohm set resistor

* error amplifier
XM1 pd vx tail vss sg13_lv_nmos w=4u l=0.5u $ pair large against its offset
XM2 gate vset tail vss sg13_lv_nmos w=4u l=0.5u $ pair large against its offset
XM3 pd pd vdd vdd sg13_lv_pmos w=0.5u l=0.5u $ small mirror, high gain
XM4 gate pd vdd vdd sg13_lv_pmos w=0.5u l=0.5u $ small mirror, high gain
XM5 tail vbn vss vss sg13_lv_nmos w=0.5u l=0.5u $ 10 uA tail from vbn

* compensation, dominant pole at the pass gate
XC4 vdd gate cap_cmim w=40u l=40u $ 2.4 pF dominant pole at the pass gate

* pass device and copy into the NMOS reference
XM6 vx gate vdd vdd sg13_lv_pmos w=5u l=0.5u $ passes 50 uA at low drop
XM7 vbn gate vdd vdd sg13_lv_pmos w=10u l=0.5u $ twice the pass device, 100 uA

* NMOS reference, 100 uA
XM8 vbn vbn vss vss sg13_lv_nmos w=5u l=0.5u $ 100 uA diode, the tails' density

* vbn decoupling
* The tails' gates stay on vbn and their drains are switched, so an enable only moves the charge of
* a tail's channel passing from triode into saturation, about 1 fC a um2 of gate. A plate near the
* 10 pF of tail gates on vbn halves the step that core_en gives and filters the reference's noise.
XC6 vbn vss cap_cmim w=80u l=80u $ 9.5 pF, about the tail gates' own capacitance

* PMOS reference, 100 uA
XM9 vbp vbn vss vss sg13_lv_nmos w=5u l=0.5u $ copy of XM8
XM10 vbp vbp vdd vdd sg13_lv_pmos w=10u l=0.5u $ 100 uA diode, the pump's density

* start-up
* The kick pulls the pass gate low until vbn rises, because with no current the
* amplifier tail is off and the loop can rest there.
XM11 kick vss vdd vdd sg13_lv_pmos w=0.15u l=10u $ weak, XM12 overrides it once vbn is up
XM12 kick vbn vss vss sg13_lv_nmos w=1u l=0.5u $ senses vbn
XM13 gate kick vss vss sg13_lv_nmos w=0.5u l=1u $ pulls the pass gate low
.ends bias
