* Tri-state phase-frequency detector
.subckt pfd ref fb up upb dn dnb vdd vss

* buffer ref into both clock phases
XM1 rb ref vdd vdd sg13_lv_pmos w=2u l=0.13u
XM2 rb ref vss vss sg13_lv_nmos w=1u l=0.13u
XM3 rc rb vdd vdd sg13_lv_pmos w=2u l=0.13u
XM4 rc rb vss vss sg13_lv_nmos w=1u l=0.13u

* buffer fb into both clock phases
XM5 fbb fb vdd vdd sg13_lv_pmos w=2u l=0.13u
XM6 fbb fb vss vss sg13_lv_nmos w=1u l=0.13u
XM7 fc fbb vdd vdd sg13_lv_pmos w=2u l=0.13u
XM8 fc fbb vss vss sg13_lv_nmos w=1u l=0.13u

* up flop master, loads the tied-high input while rc is low
XM9 um1 rc vdd vdd sg13_lv_pmos w=1u l=0.13u
XM10 um2 um1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XM11 um2 rstb vdd vdd sg13_lv_pmos w=1u l=0.13u
XM12 um2 um1 un1 vss sg13_lv_nmos w=1u l=0.13u
XM13 un1 rstb vss vss sg13_lv_nmos w=1u l=0.13u
XM14 um3 um2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM15 um3 um2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XM16 um1 rc um3 vss sg13_lv_nmos w=0.5u l=0.13u
XM17 um1 rb um3 vdd sg13_lv_pmos w=0.5u l=0.13u

* up flop slave
XM18 us1 rc um2 vss sg13_lv_nmos w=1u l=0.13u
XM19 us1 rb um2 vdd sg13_lv_pmos w=1u l=0.13u
XM20 up1 rst vdd vdd sg13_lv_pmos w=2u l=0.13u
XM21 uq us1 up1 vdd sg13_lv_pmos w=2u l=0.13u
XM22 uq us1 vss vss sg13_lv_nmos w=1u l=0.13u
XM23 uq rst vss vss sg13_lv_nmos w=1u l=0.13u
XM24 us3 uq vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM25 us3 uq vss vss sg13_lv_nmos w=0.5u l=0.13u
XM26 us1 rb us3 vss sg13_lv_nmos w=0.5u l=0.13u
XM27 us1 rc us3 vdd sg13_lv_pmos w=0.5u l=0.13u

* dn flop master
XM28 dm1 fc vdd vdd sg13_lv_pmos w=1u l=0.13u
XM29 dm2 dm1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XM30 dm2 rstb vdd vdd sg13_lv_pmos w=1u l=0.13u
XM31 dm2 dm1 dn1 vss sg13_lv_nmos w=1u l=0.13u
XM32 dn1 rstb vss vss sg13_lv_nmos w=1u l=0.13u
XM33 dm3 dm2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM34 dm3 dm2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XM35 dm1 fc dm3 vss sg13_lv_nmos w=0.5u l=0.13u
XM36 dm1 fbb dm3 vdd sg13_lv_pmos w=0.5u l=0.13u

* dn flop slave
XM37 ds1 fc dm2 vss sg13_lv_nmos w=1u l=0.13u
XM38 ds1 fbb dm2 vdd sg13_lv_pmos w=1u l=0.13u
XM39 dp1 rst vdd vdd sg13_lv_pmos w=2u l=0.13u
XM40 dq ds1 dp1 vdd sg13_lv_pmos w=2u l=0.13u
XM41 dq ds1 vss vss sg13_lv_nmos w=1u l=0.13u
XM42 dq rst vss vss sg13_lv_nmos w=1u l=0.13u
XM43 ds3 dq vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM44 ds3 dq vss vss sg13_lv_nmos w=0.5u l=0.13u
XM45 ds1 fbb ds3 vss sg13_lv_nmos w=0.5u l=0.13u
XM46 ds1 fc ds3 vdd sg13_lv_pmos w=0.5u l=0.13u

* reset AND with delay, long channels set the dead-zone margin
XM47 r0 uq vdd vdd sg13_lv_pmos w=1u l=0.13u
XM48 r0 dq vdd vdd sg13_lv_pmos w=1u l=0.13u
XM49 r0 uq rn1 vss sg13_lv_nmos w=1u l=0.13u
XM50 rn1 dq vss vss sg13_lv_nmos w=1u l=0.13u
XM51 r1 r0 vdd vdd sg13_lv_pmos w=1u l=0.25u
XM52 r1 r0 vss vss sg13_lv_nmos w=0.5u l=0.25u
XM53 r2 r1 vdd vdd sg13_lv_pmos w=1u l=0.25u
XM54 r2 r1 vss vss sg13_lv_nmos w=0.5u l=0.25u
XM55 rst r2 vdd vdd sg13_lv_pmos w=2u l=0.13u
XM56 rst r2 vss vss sg13_lv_nmos w=1u l=0.13u
XM57 rstb rst vdd vdd sg13_lv_pmos w=2u l=0.13u
XM58 rstb rst vss vss sg13_lv_nmos w=1u l=0.13u

* up and upb drivers, the always-on gate matches the second inverter
XM59 ua uq vdd vdd sg13_lv_pmos w=1u l=0.13u
XM60 ua uq vss vss sg13_lv_nmos w=0.5u l=0.13u
XM61 up ua vdd vdd sg13_lv_pmos w=2u l=0.13u
XM62 up ua vss vss sg13_lv_nmos w=1u l=0.13u
XM63 ub uq vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XM64 ub uq vss vss sg13_lv_nmos w=0.75u l=0.13u
XM65 upb vdd ub vss sg13_lv_nmos w=2u l=0.13u
XM66 upb vss ub vdd sg13_lv_pmos w=2u l=0.13u

* dn and dnb drivers
XM67 da dq vdd vdd sg13_lv_pmos w=1u l=0.13u
XM68 da dq vss vss sg13_lv_nmos w=0.5u l=0.13u
XM69 dn da vdd vdd sg13_lv_pmos w=2u l=0.13u
XM70 dn da vss vss sg13_lv_nmos w=1u l=0.13u
XM71 db dq vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XM72 db dq vss vss sg13_lv_nmos w=0.75u l=0.13u
XM73 dnb vdd db vss sg13_lv_nmos w=2u l=0.13u
XM74 dnb vss db vdd sg13_lv_pmos w=2u l=0.13u
.ends pfd
