* series-coupled LC quadrature core
.subckt qvco ip in qp qn vctrl b0 b1 b2 b3 en vbn vdd vss

* switch the tails
* The tail gates stay on vbn and switches in the tails' drains start and stop the core, so that
* core_en moves no gate charge off the bias.
XMsI tailI en tdI vss sg13_lv_nmos w=240u l=0.13u ng=24 $ 33 mV at ss, where the tail keeps 0.4 V
XMsQ tailQ en tdQ vss sg13_lv_nmos w=240u l=0.13u ng=24 $ as XMsI

* mirror the tails from vbn
* vbn runs about 16 % low at ss, so 36 units there still give the 3.0 mA that start-up at band 15 needs.
XMtI tdI vbn vss vss sg13_lv_nmos w=180u l=0.5u ng=36 $ 36 mirror units, 3.6 mA at tt
XMtQ tdQ vbn vss vss sg13_lv_nmos w=180u l=0.5u ng=36 $ 36 mirror units, 3.6 mA at tt

* cross-couple the I tank, coupled to Q in phase
XMxIp ip in sIp vss sg13_lv_nmos w=64u l=0.13u ng=32 $ start-up gain at band 15, ss
XMxIn in ip sIn vss sg13_lv_nmos w=64u l=0.13u ng=32 $ start-up gain at band 15, ss
XMcIp sIp qp tailI vss sg13_lv_nmos w=96u l=0.13u ng=48 $ coupling strength, 1.5 x pair
XMcIn sIn qn tailI vss sg13_lv_nmos w=96u l=0.13u ng=48 $ coupling strength, 1.5 x pair

* cross-couple the Q tank, coupled to I inverted
XMxQp qp qn sQp vss sg13_lv_nmos w=64u l=0.13u ng=32 $ as the I pair
XMxQn qn qp sQn vss sg13_lv_nmos w=64u l=0.13u ng=32 $ as the I pair
XMcQp sQp in tailQ vss sg13_lv_nmos w=96u l=0.13u ng=48 $ as the I coupling
XMcQn sQn ip tailQ vss sg13_lv_nmos w=96u l=0.13u ng=48 $ as the I coupling

* select the mode at the series nodes
* With the gate map above, these capacitors leave I leading Q as the only mode that can start.
* Above about 0.5 pF the other mode can start too at band 0.
XCsIp sIp vss cap_cmim w=12u l=12u $ 0.22 pF, middle of the working range
XCsIn sIn vss cap_cmim w=12u l=12u $ 0.22 pF, middle of the working range
XCsQp sQp vss cap_cmim w=12u l=12u $ 0.22 pF, middle of the working range
XCsQn sQn vss cap_cmim w=12u l=12u $ 0.22 pF, middle of the working range

* set the fixed tank capacitance
XCfI ip in cap_cmim w=14.35u l=13.35u $ centres the extracted core's bands between 5.62 GHz at ff and 5.90 GHz at ss
XCfQ qp qn cap_cmim w=14.35u l=13.35u $ as XCfI

* invert the bank bits
XMbp0 bb0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u $ logic only
XMbn0 bb0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ logic only
XMbp1 bb1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ logic only
XMbn1 bb1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ logic only
XMbp2 bb2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u $ logic only
XMbn2 bb2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ logic only
XMbp3 bb3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u $ logic only
XMbn3 bb3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u $ logic only

* switch the I tank bank
* A bit high closes the differential switch. A bit low lets the switch nodes rise to vdd through
* the resistors, so the switch junctions stay reverse biased and the off capacitance stays small.
XCbI0p ip xI0p cap_cmim w=4.5u l=5u $ LSB, 34 fF: its switch side's fixed load takes 10 % of its step
XCbI0n in xI0n cap_cmim w=4.5u l=5u $ LSB, 34 fF: its switch side's fixed load takes 10 % of its step
XMswI0 xI0p b0 xI0n vss sg13_lv_nmos w=4u l=0.13u ng=2 $ on-resistance far below the LSB reactance
XMpdI0p xI0p b0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ DC level only
XMpdI0n xI0n b0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ DC level only
XRbI0p xI0p bb0 vss rppd w=0.5u l=40u $ 20 kohm, far above the cap reactance
XRbI0n xI0n bb0 vss rppd w=0.5u l=40u $ 20 kohm, far above the cap reactance
XCbI1p ip xI1p cap_cmim w=4.5u l=9.45u $ 2 LSB, 5 % long for its switch side's load
XCbI1n in xI1n cap_cmim w=4.5u l=9.45u $ 2 LSB, 5 % long for its switch side's load
XMswI1 xI1p b1 xI1n vss sg13_lv_nmos w=8u l=0.13u ng=4 $ scaled with the cap
XMpdI1p xI1p b1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ DC level only
XMpdI1n xI1n b1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ DC level only
XRbI1p xI1p bb1 vss rppd w=0.5u l=40u $ 20 kohm
XRbI1n xI1n bb1 vss rppd w=0.5u l=40u $ 20 kohm
XCbI2p ip xI2p cap_cmim w=4.5u l=18.3u $ 4 LSB, 1.5 % long for its switch side's load
XCbI2n in xI2n cap_cmim w=4.5u l=18.3u $ 4 LSB, 1.5 % long for its switch side's load
XMswI2 xI2p b2 xI2n vss sg13_lv_nmos w=16u l=0.13u ng=8 $ scaled with the cap
XMpdI2p xI2p b2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ DC level only
XMpdI2n xI2n b2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ DC level only
XRbI2p xI2p bb2 vss rppd w=0.5u l=40u $ 20 kohm
XRbI2n xI2n bb2 vss rppd w=0.5u l=40u $ 20 kohm
XCbI3p ip xI3p cap_cmim w=4.5u l=36u $ 8 LSB, the reference of the bank's weights
XCbI3n in xI3n cap_cmim w=4.5u l=36u $ 8 LSB, the reference of the bank's weights
XMswI3 xI3p b3 xI3n vss sg13_lv_nmos w=32u l=0.13u ng=16 $ scaled with the cap
XMpdI3p xI3p b3 vss vss sg13_lv_nmos w=0.5u l=0.13u $ DC level only
XMpdI3n xI3n b3 vss vss sg13_lv_nmos w=0.5u l=0.13u $ DC level only
XRbI3p xI3p bb3 vss rppd w=0.5u l=40u $ 20 kohm
XRbI3n xI3n bb3 vss rppd w=0.5u l=40u $ 20 kohm

* switch the Q tank bank
XCbQ0p qp xQ0p cap_cmim w=4.5u l=5u $ LSB, 34 fF: its switch side's fixed load takes 10 % of its step
XCbQ0n qn xQ0n cap_cmim w=4.5u l=5u $ LSB, 34 fF: its switch side's fixed load takes 10 % of its step
XMswQ0 xQ0p b0 xQ0n vss sg13_lv_nmos w=4u l=0.13u ng=2 $ on-resistance far below the LSB reactance
XMpdQ0p xQ0p b0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ DC level only
XMpdQ0n xQ0n b0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ DC level only
XRbQ0p xQ0p bb0 vss rppd w=0.5u l=40u $ 20 kohm
XRbQ0n xQ0n bb0 vss rppd w=0.5u l=40u $ 20 kohm
XCbQ1p qp xQ1p cap_cmim w=4.5u l=9.45u $ 2 LSB, 5 % long for its switch side's load
XCbQ1n qn xQ1n cap_cmim w=4.5u l=9.45u $ 2 LSB, 5 % long for its switch side's load
XMswQ1 xQ1p b1 xQ1n vss sg13_lv_nmos w=8u l=0.13u ng=4 $ scaled with the cap
XMpdQ1p xQ1p b1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ DC level only
XMpdQ1n xQ1n b1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ DC level only
XRbQ1p xQ1p bb1 vss rppd w=0.5u l=40u $ 20 kohm
XRbQ1n xQ1n bb1 vss rppd w=0.5u l=40u $ 20 kohm
XCbQ2p qp xQ2p cap_cmim w=4.5u l=18.3u $ 4 LSB, 1.5 % long for its switch side's load
XCbQ2n qn xQ2n cap_cmim w=4.5u l=18.3u $ 4 LSB, 1.5 % long for its switch side's load
XMswQ2 xQ2p b2 xQ2n vss sg13_lv_nmos w=16u l=0.13u ng=8 $ scaled with the cap
XMpdQ2p xQ2p b2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ DC level only
XMpdQ2n xQ2n b2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ DC level only
XRbQ2p xQ2p bb2 vss rppd w=0.5u l=40u $ 20 kohm
XRbQ2n xQ2n bb2 vss rppd w=0.5u l=40u $ 20 kohm
XCbQ3p qp xQ3p cap_cmim w=4.5u l=36u $ 8 LSB, the reference of the bank's weights
XCbQ3n qn xQ3n cap_cmim w=4.5u l=36u $ 8 LSB, the reference of the bank's weights
XMswQ3 xQ3p b3 xQ3n vss sg13_lv_nmos w=32u l=0.13u ng=16 $ scaled with the cap
XMpdQ3p xQ3p b3 vss vss sg13_lv_nmos w=0.5u l=0.13u $ DC level only
XMpdQ3n xQ3n b3 vss vss sg13_lv_nmos w=0.5u l=0.13u $ DC level only
XRbQ3p xQ3p bb3 vss rppd w=0.5u l=40u $ 20 kohm
XRbQ3n xQ3n bb3 vss rppd w=0.5u l=40u $ 20 kohm

* bias the shifted varactor gates at 0.73 vdd
XRl1 vdd vgv vss rppd w=0.5u l=10u $ about 50 uA in the ladder
XRl2 vgv vss vss rppd w=0.5u l=27.5u $ about 50 uA in the ladder

* tune with slice A on the tank
* At the typical corner slice A has its transition near vctrl = 0.7 V and slice B, whose gates sit
* 0.3 V lower, near 0.4 V. Together they hold KVCO within 30 % over 0.35 to 0.85 V there.
XVIap vctrl ip vctrl vss sg13_lv_nmos w=28u l=0.25u ng=28 rfmode=1 $ upper half of the window
XVIan vctrl in vctrl vss sg13_lv_nmos w=28u l=0.25u ng=28 rfmode=1 $ upper half of the window
XVQap vctrl qp vctrl vss sg13_lv_nmos w=28u l=0.25u ng=28 rfmode=1 $ upper half of the window
XVQan vctrl qn vctrl vss sg13_lv_nmos w=28u l=0.25u ng=28 rfmode=1 $ upper half of the window

* tune with slice B through coupling caps
XCvIbp ip gIbp cap_cmim w=13u l=13u $ 0.26 pF, about 4 x the slice
XRvIbp gIbp vgv vss rppd w=0.5u l=38.5u $ 20 kohm
XVIbp vctrl gIbp vctrl vss sg13_lv_nmos w=20u l=0.25u ng=20 rfmode=1 $ lower half of the window
XCvIbn in gIbn cap_cmim w=13u l=13u $ 0.26 pF, about 4 x the slice
XRvIbn gIbn vgv vss rppd w=0.5u l=38.5u $ 20 kohm
XVIbn vctrl gIbn vctrl vss sg13_lv_nmos w=20u l=0.25u ng=20 rfmode=1 $ lower half of the window
XCvQbp qp gQbp cap_cmim w=13u l=13u $ 0.26 pF, about 4 x the slice
XRvQbp gQbp vgv vss rppd w=0.5u l=38.5u $ 20 kohm
XVQbp vctrl gQbp vctrl vss sg13_lv_nmos w=20u l=0.25u ng=20 rfmode=1 $ lower half of the window
XCvQbn qn gQbn cap_cmim w=13u l=13u $ 0.26 pF, about 4 x the slice
XRvQbn gQbn vgv vss rppd w=0.5u l=38.5u $ 20 kohm
XVQbn vctrl gQbn vctrl vss sg13_lv_nmos w=20u l=0.25u ng=20 rfmode=1 $ lower half of the window

.ends
