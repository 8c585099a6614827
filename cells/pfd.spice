* Tri-state phase-frequency detector
.subckt pfd ref fb up upb dn dnb vdd vss

* buffer ref into both clock phases
XM1 rb ref vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives both ref clock loads
XM2 rb ref vss vss sg13_lv_nmos w=1u l=0.13u $ half the pmos
XM3 rc rb vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives both flop clock loads
XM4 rc rb vss vss sg13_lv_nmos w=1u l=0.13u $ half the pmos

* buffer fb into both clock phases
XM5 fbb fb vdd vdd sg13_lv_pmos w=2u l=0.13u $ as on the ref side
XM6 fbb fb vss vss sg13_lv_nmos w=1u l=0.13u $ as on the ref side
XM7 fc fbb vdd vdd sg13_lv_pmos w=2u l=0.13u $ as on the ref side
XM8 fc fbb vss vss sg13_lv_nmos w=1u l=0.13u $ as on the ref side

* up flop master, loads the tied-high input while rc is low
XM9 um1 rc vdd vdd sg13_lv_pmos w=1u l=0.13u $ charges um1 well within half a period
XM10 um2 um1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ small nand
XM11 um2 rstb vdd vdd sg13_lv_pmos w=1u l=0.13u $ small nand
XM12 um2 um1 un1 vss sg13_lv_nmos w=1u l=0.13u $ small nand stack
XM13 un1 rstb vss vss sg13_lv_nmos w=1u l=0.13u $ small nand stack
XM14 um3 um2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ weak keeper inverter
XM15 um3 um2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ weak keeper inverter
XM16 um1 rc um3 vss sg13_lv_nmos w=0.5u l=0.13u $ keeper gate, minimum
XM17 um1 rb um3 vdd sg13_lv_pmos w=0.5u l=0.13u $ keeper gate, minimum

* up flop slave
XM18 us1 rc um2 vss sg13_lv_nmos w=1u l=0.13u $ pass gate into the slave
XM19 us1 rb um2 vdd sg13_lv_pmos w=1u l=0.13u $ pass gate into the slave
XM20 up1 rst vdd vdd sg13_lv_pmos w=2u l=0.13u $ series pmos pair sets the up rise
XM21 uq us1 up1 vdd sg13_lv_pmos w=2u l=0.13u $ series pmos pair sets the up rise
XM22 uq us1 vss vss sg13_lv_nmos w=1u l=0.13u $ nor pull-down
XM23 uq rst vss vss sg13_lv_nmos w=1u l=0.13u $ reset pull-down sets the up fall
XM24 us3 uq vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ weak keeper inverter
XM25 us3 uq vss vss sg13_lv_nmos w=0.5u l=0.13u $ weak keeper inverter
XM26 us1 rb us3 vss sg13_lv_nmos w=0.5u l=0.13u $ keeper gate, minimum
XM27 us1 rc us3 vdd sg13_lv_pmos w=0.5u l=0.13u $ keeper gate, minimum

* dn flop master
XM28 dm1 fc vdd vdd sg13_lv_pmos w=1u l=0.13u $ as on the up side
XM29 dm2 dm1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ as on the up side
XM30 dm2 rstb vdd vdd sg13_lv_pmos w=1u l=0.13u $ as on the up side
XM31 dm2 dm1 dn1 vss sg13_lv_nmos w=1u l=0.13u $ as on the up side
XM32 dn1 rstb vss vss sg13_lv_nmos w=1u l=0.13u $ as on the up side
XM33 dm3 dm2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ as on the up side
XM34 dm3 dm2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ as on the up side
XM35 dm1 fc dm3 vss sg13_lv_nmos w=0.5u l=0.13u $ as on the up side
XM36 dm1 fbb dm3 vdd sg13_lv_pmos w=0.5u l=0.13u $ as on the up side

* dn flop slave
XM37 ds1 fc dm2 vss sg13_lv_nmos w=1u l=0.13u $ as on the up side
XM38 ds1 fbb dm2 vdd sg13_lv_pmos w=1u l=0.13u $ as on the up side
XM39 dp1 rst vdd vdd sg13_lv_pmos w=2u l=0.13u $ as on the up side
XM40 dq ds1 dp1 vdd sg13_lv_pmos w=2u l=0.13u $ as on the up side
XM41 dq ds1 vss vss sg13_lv_nmos w=1u l=0.13u $ as on the up side
XM42 dq rst vss vss sg13_lv_nmos w=1u l=0.13u $ as on the up side
XM43 ds3 dq vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ as on the up side
XM44 ds3 dq vss vss sg13_lv_nmos w=0.5u l=0.13u $ as on the up side
XM45 ds1 fbb ds3 vss sg13_lv_nmos w=0.5u l=0.13u $ as on the up side
XM46 ds1 fc ds3 vdd sg13_lv_pmos w=0.5u l=0.13u $ as on the up side

* reset AND with delay, long channels set the dead-zone margin
XM47 r0 uq vdd vdd sg13_lv_pmos w=1u l=0.13u $ small nand
XM48 r0 dq vdd vdd sg13_lv_pmos w=1u l=0.13u $ small nand
XM49 r0 uq rn1 vss sg13_lv_nmos w=1u l=0.13u $ small nand stack
XM50 rn1 dq vss vss sg13_lv_nmos w=1u l=0.13u $ small nand stack
XM51 r1 r0 vdd vdd sg13_lv_pmos w=1u l=0.25u $ long channel for delay
XM52 r1 r0 vss vss sg13_lv_nmos w=0.5u l=0.25u $ long channel for delay
XM53 r2 r1 vdd vdd sg13_lv_pmos w=1u l=0.25u $ long channel for delay
XM54 r2 r1 vss vss sg13_lv_nmos w=0.5u l=0.25u $ long channel for delay
XM55 rst r2 vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives four reset gates
XM56 rst r2 vss vss sg13_lv_nmos w=1u l=0.13u $ drives four reset gates
XM57 rstb rst vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives the master resets
XM58 rstb rst vss vss sg13_lv_nmos w=1u l=0.13u $ drives the master resets

* up and upb drivers, the always-on gate matches the second inverter
XM59 ua uq vdd vdd sg13_lv_pmos w=1u l=0.13u $ first stage of up
XM60 ua uq vss vss sg13_lv_nmos w=0.5u l=0.13u $ first stage of up
XM61 up ua vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives the pump switch
XM62 up ua vss vss sg13_lv_nmos w=1u l=0.13u $ drives the pump switch
XM63 ub uq vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ sized with the gate to match the up delay
XM64 ub uq vss vss sg13_lv_nmos w=0.75u l=0.13u $ sized with the gate to match the up delay
XM65 upb vdd ub vss sg13_lv_nmos w=2u l=0.13u $ matches the second inverter of up
XM66 upb vss ub vdd sg13_lv_pmos w=2u l=0.13u $ matches the second inverter of up

* dn and dnb drivers
XM67 da dq vdd vdd sg13_lv_pmos w=1u l=0.13u $ as on the up side
XM68 da dq vss vss sg13_lv_nmos w=0.5u l=0.13u $ as on the up side
XM69 dn da vdd vdd sg13_lv_pmos w=2u l=0.13u $ as on the up side
XM70 dn da vss vss sg13_lv_nmos w=1u l=0.13u $ as on the up side
XM71 db dq vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ as on the up side
XM72 db dq vss vss sg13_lv_nmos w=0.75u l=0.13u $ as on the up side
XM73 dnb vdd db vss sg13_lv_nmos w=2u l=0.13u $ as on the up side
XM74 dnb vss db vdd sg13_lv_pmos w=2u l=0.13u $ as on the up side
.ends pfd
