* CML to CMOS clock converter
.subckt cml2cmos inp inn out en vbn vdd vss

* input pair
XM1 a inp src vss sg13_lv_nmos w=4u l=0.13u ng=2 $ small on D2, and D2's 0.8 Vppd still steers the whole tail
XM2 b inn src vss sg13_lv_nmos w=4u l=0.13u ng=2 $ small on D2, and D2's 0.8 Vppd still steers the whole tail
XM3 td vbn vss vss sg13_lv_nmos w=15u l=0.5u ng=3 $ 0.3 mA from the 100 uA reference
XM4 src en td vss sg13_lv_nmos w=20u l=0.13u ng=2 $ switches the tail's drain as in the buffer, 15 mV at 0.25 mA, ss

* diode loads
* The input is DC-coupled. An AC-coupled inverter biased through pass devices rectified its own
* swing and lost its output at ss, 1.14 V, -40 C, so the pair now steers the tail into two mirrors.
XM5 a a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ wide, so the pair's drain stays near 0.4 V at ss, 1.14 V, -40 C
XM6 b b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ as XM5

* push-pull output
* Both mirrors are 1:1. The falling edge of y passes one mirror more than the rising edge, and a
* ratio of 1.25 moved the duty cycle by 4 to 5 %, further than the extra mirror does.
XM7 y a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ copy of XM5, pulls y up with the tail current while inp is high
XM8 m b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ copy of XM6, feeds the nmos mirror while inn is high
XM9 m m vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ half the pmos width for a like overdrive, keeps m fast
XM10 y m vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ copy of XM9, pulls y down with the tail current
XM11 y en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ small, holds y high only while en is low and no mirror drives it, so out rests high

* output inverters
XM12 z y vdd vdd sg13_lv_pmos w=2u l=0.13u $ fan-out of two
XM13 z y vss vss sg13_lv_nmos w=1u l=0.13u $ fan-out of two
XM14 out z vdd vdd sg13_lv_pmos w=4u l=0.13u $ drives the TSPC clock
XM15 out z vss vss sg13_lv_nmos w=2u l=0.13u $ drives the TSPC clock
.ends cml2cmos
