* Detector input buffer
.subckt clkbuf in out vdd vss

* light input stage
* The divider's last inverter and the reference pad see only this gate, so both reach it with
* sharp edges.
XM1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u $ about 2 fF on the driving stage
XM2 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u $ half the pmos

* output stage, about 20 fF of detector, divider clock and wire
XM3 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u $ fanout of four
XM4 out mid vss vss sg13_lv_nmos w=2u l=0.13u $ half the pmos
.ends clkbuf
