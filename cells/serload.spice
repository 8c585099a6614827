* Serializer clock input model
.subckt serload p n vbn vdd vss

* clock pair of the serializer latch
XM1 dn p tail vss sg13_lv_nmos w=10u l=0.13u ng=4 $ clock pair of the latch being modelled
XM2 dp n tail vss sg13_lv_nmos w=10u l=0.13u ng=4 $ clock pair of the latch being modelled

* loads
XR1 vdd dn vss rppd w=2u l=2u $ about 300 ohm, 0.3 V at 1 mA
XR2 vdd dp vss rppd w=2u l=2u $ about 300 ohm, 0.3 V at 1 mA

* tail
XM3 tail vbn vss vss sg13_lv_nmos w=50u l=0.5u ng=10 $ 1 mA from the 100 uA reference

* wire to the serializer
C1 p vss 40f
C2 n vss 40f
.ends serload
