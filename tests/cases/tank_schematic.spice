* small core schematic, written by hand
.subckt qvco ip in qp qn vctrl b0 b1 b2 b3 en vbn vdd vss
XMxIp ip in sIp vss sg13_lv_nmos w=2u l=0.13u
XMxIn in ip sIn vss sg13_lv_nmos w=2u l=0.13u
XMcIp sIp qp tailI vss sg13_lv_nmos w=2u l=0.13u
XCfI ip in cap_cmim w=14.35u l=14.35u
XCfQ qp qn cap_cmim w=14.35u l=14.35u
XCbI0p ip xI0p cap_cmim w=4.5u l=4.5u $ LSB
XCbI0n in xI0n cap_cmim w=4.5u l=4.5u $ LSB
XVIap vctrl ip vctrl vss sg13_lv_nmos w=1u l=0.25u rfmode=1
.ends
