* Second-order loop filter
.subckt lf vctrl vss

* zero resistor, 9 kohm
XR1 vctrl r1 vss rppd w=2u l=34.55u
XR2 r1 zn vss rppd w=2u l=34.55u

* integrating capacitor, 55 pF in four equal plates
XC1 zn vss cap_cmim w=96u l=96u
XC2 zn vss cap_cmim w=96u l=96u
XC3 zn vss cap_cmim w=96u l=96u
XC4 zn vss cap_cmim w=96u l=96u

* wire joining the plates
Cw1 zn vss 30f

* ripple capacitor, 1.0 pF
XC5 vctrl vss cap_cmim w=25.8u l=25.8u
.ends lf
