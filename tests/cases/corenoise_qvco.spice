* quadrature core with one device of each kind, extraction net names on some nodes
.subckt qvco ip in qp qn vctrl b0 b1 b2 b3 en vbn vdd vss
Xcross ip in sip vss sg13_lv_nmos w=64u l=0.13u ng=32
Xcouple sip__a1 qp__label2xt114 taili vss sg13_lv_nmos w=96u l=0.13u ng=48
Xmirror tdi vbn vss vss
+ sg13_lv_nmos w=180u l=0.5u ng=36
Xswitch taili en tdi vss sg13_lv_nmos w=240u l=0.13u ng=24
Xvar vctrl ip vctrl vss sg13_lv_nmos w=28u l=0.25u ng=28 rfmode=1
Xbank xi0p b0 xi0n vss sg13_lv_nmos w=4u l=0.13u ng=2
Xbias xi0p__a_5 bb0 vss rppd w=0.5u l=40u
Xladder vdd vgv vss rppd w=0.5u l=10u
Rw1 ip ip__a2 0.5
Xcap sip vss cap_cmim w=12u l=12u
.ends qvco
