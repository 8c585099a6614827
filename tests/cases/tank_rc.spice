* small resistance extraction of the core, written by hand
.subckt qvco ip in qp qn vctrl b0 b1 b2 b3 en vbn vdd vss
* ip: 2 ohm, then 3 and 6 ohm side by side (2 ohm), then 4 ohm to the bank capacitor
Rw0 ip ip__n1 2
Rw1 ip__n1 ip__n2 3
Rw2 ip__n1 ip__n2 6
Rw3 ip__n2 ip__n3 4
X0 ip__n3 xi0p cap_cmim w=4.5u l=4.5u
X1 ip__n2 in__n1 sip vss sg13_lv_nmos w=2u l=0.13u
X2 ip__n1 in__n1 cap_cmim w=14.35u l=14.35u
* in: 1 ohm to everything
Rw4 in in__n1 1
X3 in__n1 xi0n cap_cmim w=4.5u l=4.5u
X4 sin ip__n1 in__n1 vss sg13_lv_nmos w=2u l=0.13u
* Q tank
Rw5 qp qp__n1 0.5
Rw6 qn qn__n1 0.25
X5 qp__n1 qn__n1 cap_cmim w=14.35u l=14.35u
* a coupling device and a varactor, neither a pair device
X6 sip qp__n1 taili vss sg13_lv_nmos w=2u l=0.13u
X7 vctrl ip__n2 vctrl vss sg13_lv_nmos w=1u l=0.25u rfmode=1
* wiring capacitance: 15 fF on ip, one capacitor within ip
Cw0 ip__n3 vss 10f
Cw1 ip__n1 in__n1 5f
Cw2 ip__n1 ip__n2 2f
Cw3 net_1 vss 1f
Rfloat0 net_1 0 1e15
.ends qvco
