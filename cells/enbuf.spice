* Enable buffer
.subckt enbuf in out vdd vss size=1

* input stage, the same at every size
XM1 mid in vss vss sg13_lv_nmos w=1u l=0.13u $ 5.7 fF at the input with XM2 at slow (ss, 1.08 V, 125 C), the flow's load on each enable
XM2 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u $ twice the nmos

* output stage
* A unit takes 26 um2 of switch gate (about 0.25 pF) from 10 to 90 % in 0.5 to 1.2 ns over the
* corners, slower than the 100 ohm source that the gates had before, so vbn and the tanks get no
* harder kick.
XM3 out mid vss vss sg13_lv_nmos w={1u*size} l=0.13u ng={size} $ 1 um a unit
XM4 out mid vdd vdd sg13_lv_pmos w={2u*size} l=0.13u ng={2*size} $ twice the nmos
.ends enbuf
