* CML to CMOS clock converter
.subckt cml2cmos inp inn out en vbn vdd vss

* differential amplifier
XM1 an inp src vss sg13_lv_nmos w=4u l=0.13u ng=2 $ switches the divider's 0.6 Vppd
XM2 ap inn src vss sg13_lv_nmos w=4u l=0.13u ng=2 $ switches the divider's 0.6 Vppd
XR1 vdd an vss rppd w=1u l=5u $ about 1.4 kohm, 0.4 V swing
XR2 vdd ap vss rppd w=1u l=5u $ balances the divider's load
XM3 td vbn vss vss sg13_lv_nmos w=15u l=0.5u ng=3 $ 0.3 mA from the 100 uA reference

* coupling into an inverter biased at its own threshold
XC1 an x cap_cmim w=5u l=5u $ about 40 fF, ten times the inverter input
XM4 y x vdd vdd sg13_lv_pmos w=2u l=0.13u $ first gain stage
XM5 y x ny vss sg13_lv_nmos w=1u l=0.13u $ first gain stage
XM6 ny en vss vss sg13_lv_nmos w=2u l=0.13u $ matches the replica's switch

* threshold replica
* Bias x from a replica that carries no signal. Feedback from y itself would set the
* duty cycle to the threshold over vdd instead of 50 %.
XM7 vt vt vdd vdd sg13_lv_pmos w=2u l=0.13u $ copy of XM4
XM8 vt vt nt vss sg13_lv_nmos w=1u l=0.13u $ copy of XM5
XM9 nt en vss vss sg13_lv_nmos w=2u l=0.13u $ copy of XM6, cuts the replica current
XM10 x en vt vss sg13_lv_nmos w=0.15u l=2u $ long, about 200 kohm, high-pass near 20 MHz
XM11 x enb vt vdd sg13_lv_pmos w=0.15u l=2u $ long, about 200 kohm, high-pass near 20 MHz
XM12 x enb vss vss sg13_lv_nmos w=0.3u l=0.13u $ parks x low, out then rests high

* output inverters
XM13 z y vdd vdd sg13_lv_pmos w=2u l=0.13u $ fan-out of two
XM14 z y vss vss sg13_lv_nmos w=1u l=0.13u $ fan-out of two
XM15 out z vdd vdd sg13_lv_pmos w=4u l=0.13u $ drives the TSPC clock
XM16 out z vss vss sg13_lv_nmos w=2u l=0.13u $ drives the TSPC clock

* tail enable
XM17 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter
XM18 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum inverter
XM19 src en td vss sg13_lv_nmos w=20u l=0.13u ng=2 $ switches the tail's drain as in the buffer, 15 mV at 0.25 mA, ss
.ends cml2cmos
