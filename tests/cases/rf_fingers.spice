* resistance extraction with the RF card on a pair finger and without it on one varactor, written by hand
.subckt qvco ip in qp qn vctrl b0 b1 b2 b3 en vbn vdd vss
X0 ip__n1 in__n2 sip__a_1 vss__n3 sg13_lv_nmos w=2u l=0.13u pre_layout=0 rfmode=1
X1 vctrl__n4 ip__n2 vctrl__n5 vss__n6 sg13_lv_nmos w=1u l=0.25u pre_layout=0 rfmode=1
X2 vctrl gibp__a_2 vctrl vss sg13_lv_nmos w=1u l=0.25u pre_layout=0
X3 taili en tdi vss sg13_lv_nmos w=10u l=0.13u pre_layout=0
Rw0 ip ip__n1 0.5
.ends qvco
