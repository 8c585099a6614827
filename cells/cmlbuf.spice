* CML clock buffer
.subckt cmlbuf inp inn outp outn en vbn vdd vss pair=1

* input pair
XM1 outn inp src vss sg13_lv_nmos w={16u*pair} l=0.13u ng={8*pair} $ about 30 fF a side on the tank at pair=1, hout takes 3.5 for its offset
XM2 outp inn src vss sg13_lv_nmos w={16u*pair} l=0.13u ng={8*pair} $ about 30 fF a side on the tank at pair=1, hout takes 3.5 for its offset

* loads
XR1 vdd outn vss rppd w=4u l=2.6u $ about 190 ohm, 0.5 Vppd into a serload at ss
XR2 vdd outp vss rppd w=4u l=2.6u $ about 190 ohm, 0.5 Vppd into a serload at ss

* tail, its gate always on vbn
XM3 tail vbn vss vss sg13_lv_nmos w=125u l=0.5u ng=25 $ 2.5 mA from the 100 uA reference

* tail enable
* Switch the tail's drain and leave its gate on vbn. A tail gate switched from 0 V onto vbn takes
* its charge from the bias and dips every tail on it, and a switch in the source would take its
* drop off the tail's Vgs. Behind D3 the tail has only about 0.2 V, so the switch is wide.
XM4 src en tail vss sg13_lv_nmos w=200u l=0.13u ng=20 $ 10 mV behind D3 and 20 mV on the tanks, ss
.ends cmlbuf
