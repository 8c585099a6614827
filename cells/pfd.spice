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

* split of the up flop output, the pass gate matches the inverter
XM59 ut vdd uq vss sg13_lv_nmos w=1u l=0.13u $ always on, delay of uc
XM60 ut vss uq vdd sg13_lv_pmos w=1u l=0.13u $ always on, delay of uc
XM61 uc uq vdd vdd sg13_lv_pmos w=2.5u l=0.13u $ strong, sets the complement lead
XM62 uc uq vss vss sg13_lv_nmos w=1u l=0.13u $ matches the pass gate

* up and upb, equal tapers into the pump switches
* The inverted copy leads by about 30 ps at the start of a pulse. The pump charge at zero
* phase error (under 1.2 fC a cycle at every corner) depends on this lead, so keep it.
XM63 ua ut vdd vdd sg13_lv_pmos w=3u l=0.13u $ taper stage
XM64 ua ut vss vss sg13_lv_nmos w=1.5u l=0.13u $ taper stage
XM65 up ua vdd vdd sg13_lv_pmos w=8u l=0.13u $ drives the 24 um pump switch
XM66 up ua vss vss sg13_lv_nmos w=4u l=0.13u $ drives the 24 um pump switch
XM67 ub uc vdd vdd sg13_lv_pmos w=3u l=0.13u $ as ua
XM68 ub uc vss vss sg13_lv_nmos w=1.5u l=0.13u $ as ua
XM69 upb ub vdd vdd sg13_lv_pmos w=8u l=0.13u $ as up
XM70 upb ub vss vss sg13_lv_nmos w=4u l=0.13u $ as up

* split of the dn flop output
XM71 dt vdd dq vss sg13_lv_nmos w=1u l=0.13u $ as on the up side
XM72 dt vss dq vdd sg13_lv_pmos w=1u l=0.13u $ as on the up side
XM73 dc dq vdd vdd sg13_lv_pmos w=2.5u l=0.13u $ as on the up side
XM74 dc dq vss vss sg13_lv_nmos w=1u l=0.13u $ as on the up side

* dn and dnb, the same tapers as up so that the flops see equal loads
XM75 da dt vdd vdd sg13_lv_pmos w=3u l=0.13u $ as on the up side
XM76 da dt vss vss sg13_lv_nmos w=1.5u l=0.13u $ as on the up side
XM77 dn da vdd vdd sg13_lv_pmos w=8u l=0.13u $ as on the up side
XM78 dn da vss vss sg13_lv_nmos w=4u l=0.13u $ as on the up side
XM79 db dc vdd vdd sg13_lv_pmos w=3u l=0.13u $ as on the up side
XM80 db dc vss vss sg13_lv_nmos w=1.5u l=0.13u $ as on the up side
XM81 dnb db vdd vdd sg13_lv_pmos w=8u l=0.13u $ as on the up side
XM82 dnb db vss vss sg13_lv_nmos w=4u l=0.13u $ as on the up side
.ends pfd
