* CML clock buffer
.subckt cmlbuf inp inn outp outn en vbn vdd vss

* input pair
XM1 outn inp src vss sg13_lv_nmos w=16u l=0.13u ng=8 $ about 30 fF a side on the tank
XM2 outp inn src vss sg13_lv_nmos w=16u l=0.13u ng=8 $ about 30 fF a side on the tank

* loads
XR1 vdd outn vss rppd w=4u l=2.6u $ about 190 ohm, 0.5 Vppd into a serload at ss
XR2 vdd outp vss rppd w=4u l=2.6u $ about 190 ohm, 0.5 Vppd into a serload at ss

* tail
XM3 src tg vss vss sg13_lv_nmos w=125u l=0.5u ng=25 $ 2.5 mA from the 100 uA reference

* tail enable
* Switch the tail gate rather than the tail source, because a series switch costs the
* headroom that the hout buffers need behind a divider.
XM4 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter
XM5 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum inverter
XM6 vbn en tg vss sg13_lv_nmos w=2u l=0.13u $ passes vbn, carries no DC current
XM7 tg enb vss vss sg13_lv_nmos w=1u l=0.13u $ holds the tail off
.ends cmlbuf
