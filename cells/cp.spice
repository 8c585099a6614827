* Cascode charge pump with bootstrap
.subckt cp up upb dn dnb vctrl en hold vhold vbn vbp vdd vss

* pump control, on when enabled and not held
XM1 holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u $ logic only, drives two gates
XM2 holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the nmos
XM3 off en x1 vss sg13_lv_nmos w=1u l=0.13u $ logic only, series pair
XM4 x1 holdb vss vss sg13_lv_nmos w=1u l=0.13u $ logic only, series pair
XM5 off en vdd vdd sg13_lv_pmos w=1u l=0.13u $ logic only
XM6 off holdb vdd vdd sg13_lv_pmos w=1u l=0.13u $ logic only
XM7 on off vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives three switch gates
XM8 on off vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the nmos

* NMOS local reference, 25 uA from vbp
* The pump sources run at about 0.15 V, far below saturation for the kit's
* reference densities, so every mirror here is cascoded to the same drain voltage.
* Narrowed from 2.5u because its drain sits about 0.1 V lower than the reference's.
XM9 gn vbp vdd vdd sg13_lv_pmos w=2.35u l=0.5u $ 25 uA from vbp
XM10 gn vcasn sn vss sg13_lv_nmos w=10u l=1u ng=4 $ cascode at the sink's density
XM11 sn gn vss vss sg13_lv_nmos w=10u l=0.5u ng=4 $ 4 sink fingers, 2.5 uA/um

* PMOS local reference, 25 uA from the NMOS one
XM12 gp vcasn sn2 vss sg13_lv_nmos w=10u l=1u ng=4 $ as XM10
XM13 sn2 gn vss vss sg13_lv_nmos w=10u l=0.5u ng=4 $ as XM11
XM14 gp vcasp sp vdd sg13_lv_pmos w=20u l=0.4u ng=4 $ cascode at the source's density
XM15 sp gp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 $ 4 source fingers, 1.25 uA/um

* NMOS cascode bias, sink drain at 0.15 V
XM16 vcasn vbp vdd vdd sg13_lv_pmos w=2.5u l=0.5u $ 25 uA into the replica
XM17 vcasn vcasn rn vss sg13_lv_nmos w=10u l=1u ng=4 $ replica of the sink cascode
XR1 rn vss vss rppd w=1u l=22u $ sets the sink drain near 0.15 V

* PMOS cascode bias, source drain 0.12 V below vdd
XM18 vcasp vbn vss vss sg13_lv_nmos w=1.25u l=0.5u $ 25 uA into the replica
XM19 vcasp vcasp rp vdd sg13_lv_pmos w=20u l=0.4u ng=4 $ replica of the source cascode
XR2 vdd rp vss rppd w=1u l=24u $ sets the source drain 0.12 V below vdd

* cascode gates, cut when off
XM21 vcasn on vcno vss sg13_lv_nmos w=1u l=0.13u $ passes a bias, carries no DC
XM22 vcasn off vcno vdd sg13_lv_pmos w=1u l=0.13u $ passes a bias, carries no DC
XM23 vcno off vss vss sg13_lv_nmos w=1u l=0.13u $ pull-down when off
XM24 vcasp off vcpo vdd sg13_lv_pmos w=1u l=0.13u $ passes a bias, carries no DC
XM25 vcasp on vcpo vss sg13_lv_nmos w=1u l=0.13u $ passes a bias, carries no DC
XM26 vcpo on vdd vdd sg13_lv_pmos w=1u l=0.13u $ pull-up when off

* up source, 163 uA
* 26 fingers against the reference's 4 set Icp R near 1.45 V, which centres the bandwidth
* on the oscillator gain measured inside the window by the model bench.
XM27 su gp vdd vdd sg13_lv_pmos w=130u l=0.5u ng=26 $ 26 fingers of the local reference's
XM28 pu vcpo su vdd sg13_lv_pmos w=130u l=0.4u ng=26 $ as XM14, 26 fingers

* down sink, 163 uA
XM29 sd gn vss vss sg13_lv_nmos w=65u l=0.5u ng=26 $ 26 fingers of the local reference's
XM30 nd vcno sd vss sg13_lv_nmos w=65u l=1u ng=26 $ as XM10, 26 fingers

* wire along the wide source and sink rows
Cw1 pu vss 9f $ about 85 um of source row
Cw2 nd vss 9f $ about 85 um of sink row

* steering switches
XM31 vctrl upb pu vdd sg13_lv_pmos w=24u l=0.13u ng=6 $ 57 mV drop at ss with 24u
XM32 dump up pu vdd sg13_lv_pmos w=24u l=0.13u ng=6 $ matches XM31
XM33 vctrl dn nd vss sg13_lv_nmos w=8u l=0.13u ng=2 $ low drop at the source's current
XM34 dump dnb nd vss sg13_lv_nmos w=8u l=0.13u ng=2 $ matches XM33

* bootstrap follower, NMOS input half
XM35 fa dump tn vss sg13_lv_nmos w=2u l=0.5u $ input pair for the lower window
XM36 z vctrl tn vss sg13_lv_nmos w=2u l=0.5u $ input pair for the lower window
XM37 fa fa vdd vdd sg13_lv_pmos w=4u l=0.5u $ mirror light enough to keep the pair saturated
XM38 z fa vdd vdd sg13_lv_pmos w=4u l=0.5u $ mirror light enough to keep the pair saturated
XM39 tn vbn vss vss sg13_lv_nmos w=1u l=0.5u $ 20 uA tail from vbn

* bootstrap follower, PMOS input half
XM40 fb dump tp vdd sg13_lv_pmos w=16u l=0.5u ng=2 $ input pair for the upper window
XM41 z vctrl tp vdd sg13_lv_pmos w=16u l=0.5u ng=2 $ input pair for the upper window
XM42 fb fb vss vss sg13_lv_nmos w=1u l=2u $ long mirror keeps the pair saturated
XM43 z fb vss vss sg13_lv_nmos w=1u l=2u $ long mirror keeps the pair saturated
XM44 tp vbp vdd vdd sg13_lv_pmos w=2u l=0.5u $ 20 uA tail from vbp

* bootstrap output stage
* Class A with a 100 uA sink. Lock needs only the mismatch current, so a dn pulse
* much longer than a nanosecond lets the dump node rise, which costs nothing in lock.
XM45 dump z vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 $ sources the dump current at low drop
XM46 dump vbn vss vss sg13_lv_nmos w=5u l=0.5u $ 100 uA sink from vbn
XC1 z zc cap_cmim w=15u l=15u $ Miller compensation, 0.34 pF
XR3 zc dump vss rppd w=1u l=4u $ zero of the Miller branch, 1 kohm
XC2 dump vss cap_cmim w=20u l=20u $ holds the dump node through switching, 0.6 pF

* hold switch
XM47 vctrl hold vhold vss sg13_lv_nmos w=4u l=0.13u $ hold switch, low on-resistance against C1
XM48 vctrl holdb vhold vdd sg13_lv_pmos w=8u l=0.13u $ twice the nmos
.ends cp
