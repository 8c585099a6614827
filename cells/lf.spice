* Second-order loop filter
.subckt lf vctrl vss

* zero resistor, 9 kohm
XR1 vctrl r1 vss rppd w=2u l=34.55u $ half of R, 9 kohm in all
XR2 r1 zn vss rppd w=2u l=34.55u $ half of R, 9 kohm in all

* integrating capacitor, 55 pF in four equal plates
XC1 zn vss cap_cmim w=96u l=96u $ quarter of C1, 55 pF in all
XC2 zn vss cap_cmim w=96u l=96u $ quarter of C1, 55 pF in all
XC3 zn vss cap_cmim w=96u l=96u $ quarter of C1, 55 pF in all
XC4 zn vss cap_cmim w=96u l=96u $ quarter of C1, 55 pF in all

* wire joining the plates
Cw1 zn vss 30f $ wire joining the plates

* ripple capacitor, 1.0 pF
XC5 vctrl vss cap_cmim w=25.8u l=25.8u $ C2, third pole near 18 MHz
.ends lf
