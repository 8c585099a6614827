* Cascode charge pump with bootstrap
.subckt cp up upb dn dnb vctrl en hold vhold vbn vbp vdd vss

* pump control, on when enabled and not held
XM1 holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u
XM2 holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u
XM3 off en x1 vss sg13_lv_nmos w=1u l=0.13u
XM4 x1 holdb vss vss sg13_lv_nmos w=1u l=0.13u
XM5 off en vdd vdd sg13_lv_pmos w=1u l=0.13u
XM6 off holdb vdd vdd sg13_lv_pmos w=1u l=0.13u
XM7 on off vss vss sg13_lv_nmos w=0.5u l=0.13u
XM8 on off vdd vdd sg13_lv_pmos w=1u l=0.13u

* NMOS local reference, 25 uA from vbp
* The pump sources run at about 0.15 V, far below saturation for the kit's
* reference densities, so every mirror here is cascoded to the same drain voltage.
* Narrowed from 2.5u because its drain sits about 0.1 V lower than the reference's.
XM9 gn vbp vdd vdd sg13_lv_pmos w=2.35u l=0.5u
XM10 gn vcasn sn vss sg13_lv_nmos w=10u l=1u ng=4
XM11 sn gn vss vss sg13_lv_nmos w=10u l=0.5u ng=4

* PMOS local reference, 25 uA from the NMOS one
XM12 gp vcasn sn2 vss sg13_lv_nmos w=10u l=1u ng=4
XM13 sn2 gn vss vss sg13_lv_nmos w=10u l=0.5u ng=4
XM14 gp vcasp sp vdd sg13_lv_pmos w=20u l=0.4u ng=4
XM15 sp gp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4

* NMOS cascode bias, sink drain at 0.15 V
XM16 vcasn vbp vdd vdd sg13_lv_pmos w=2.5u l=0.5u
XM17 vcasn vcasn rn vss sg13_lv_nmos w=10u l=1u ng=4
XR1 rn vss vss rppd w=1u l=22u

* PMOS cascode bias, source drain 0.12 V below vdd
XM18 vcasp vbn vss vss sg13_lv_nmos w=1.25u l=0.5u
XM19 vcasp vcasp rp vdd sg13_lv_pmos w=20u l=0.4u ng=4
XR2 vdd rp vss rppd w=1u l=24u

* cascode gates, cut when off
XM21 vcasn on vcno vss sg13_lv_nmos w=1u l=0.13u
XM22 vcasn off vcno vdd sg13_lv_pmos w=1u l=0.13u
XM23 vcno off vss vss sg13_lv_nmos w=1u l=0.13u
XM24 vcasp off vcpo vdd sg13_lv_pmos w=1u l=0.13u
XM25 vcasp on vcpo vss sg13_lv_nmos w=1u l=0.13u
XM26 vcpo on vdd vdd sg13_lv_pmos w=1u l=0.13u

* up source, 200 uA
XM27 su gp vdd vdd sg13_lv_pmos w=160u l=0.5u ng=32
XM28 pu vcpo su vdd sg13_lv_pmos w=160u l=0.4u ng=32

* down sink, 200 uA
XM29 sd gn vss vss sg13_lv_nmos w=80u l=0.5u ng=32
XM30 nd vcno sd vss sg13_lv_nmos w=80u l=1u ng=32

* wire along the wide source and sink rows
Cw1 pu vss 10f
Cw2 nd vss 10f

* steering switches
XM31 vctrl upb pu vdd sg13_lv_pmos w=24u l=0.13u ng=6
XM32 dump up pu vdd sg13_lv_pmos w=24u l=0.13u ng=6
XM33 vctrl dn nd vss sg13_lv_nmos w=8u l=0.13u ng=2
XM34 dump dnb nd vss sg13_lv_nmos w=8u l=0.13u ng=2

* bootstrap follower, NMOS input half
XM35 fa dump tn vss sg13_lv_nmos w=2u l=0.5u
XM36 z vctrl tn vss sg13_lv_nmos w=2u l=0.5u
XM37 fa fa vdd vdd sg13_lv_pmos w=4u l=0.5u
XM38 z fa vdd vdd sg13_lv_pmos w=4u l=0.5u
XM39 tn vbn vss vss sg13_lv_nmos w=1u l=0.5u

* bootstrap follower, PMOS input half
XM40 fb dump tp vdd sg13_lv_pmos w=16u l=0.5u ng=2
XM41 z vctrl tp vdd sg13_lv_pmos w=16u l=0.5u ng=2
XM42 fb fb vss vss sg13_lv_nmos w=1u l=2u
XM43 z fb vss vss sg13_lv_nmos w=1u l=2u
XM44 tp vbp vdd vdd sg13_lv_pmos w=2u l=0.5u

* bootstrap output stage
* Class A with a 100 uA sink. Lock needs only the mismatch current, so a dn pulse
* much longer than a nanosecond lets the dump node rise, which costs nothing in lock.
XM45 dump z vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4
XM46 dump vbn vss vss sg13_lv_nmos w=5u l=0.5u
XC1 z zc cap_cmim w=15u l=15u
XR3 zc dump vss rppd w=1u l=4u
XC2 dump vss cap_cmim w=20u l=20u

* hold switch
XM47 vctrl hold vhold vss sg13_lv_nmos w=4u l=0.13u
XM48 vctrl holdb vhold vdd sg13_lv_pmos w=8u l=0.13u
.ends cp
