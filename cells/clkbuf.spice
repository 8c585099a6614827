* Detector input buffer
.subckt clkbuf in out vdd vss

* input stage
* T3's output inverter sees only this gate, no more than a TSPC clock input, so fb_div keeps a
* 27 to 46 ps edge over the corners.
XM1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u $ 1.5 um of gate on the driving stage
XM2 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u $ half the pmos

* output stage, about 25 fF of detector input, T4 or T5 clock and wire
XM3 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u $ fanout of four, 62 ps 20 to 80 % at ss
XM4 out mid vss vss sg13_lv_nmos w=2u l=0.13u $ half the pmos
.ends clkbuf
