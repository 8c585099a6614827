* vctrl window comparators
.subckt vwin vctrl vlo vhi clk lo hi vdd vss

* split clk into aligned phases
* The always-on gate delays ckp as much as the inverter delays ckn, so the opposite
* kickbacks of the two comparators land together and partly cancel on vctrl.
XM1 ckn clk vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives the high comparator clock
XM2 ckn clk vss vss sg13_lv_nmos w=0.5u l=0.13u $ half the pmos
XM3 ckp vdd clk vss sg13_lv_nmos w=0.5u l=0.13u $ always on, delay matches the inverter
XM4 ckp vss clk vdd sg13_lv_pmos w=0.5u l=0.13u $ always on, delay matches the inverter

* high comparator, NMOS StrongARM evaluating while clk is low
XM5 ht ckn vss vss sg13_lv_nmos w=1u l=0.13u $ small tail, the decision has 5 ns
XM6 hx1 vctrl ht vss sg13_lv_nmos w=1u l=0.13u $ small pair keeps the kickback under 1 mV
XM7 hx2 vhi ht vss sg13_lv_nmos w=1u l=0.13u $ matches the vctrl side
XM8 ho1 ho2 hx1 vss sg13_lv_nmos w=0.5u l=0.13u $ latch nmos, half the pair
XM9 ho2 ho1 hx2 vss sg13_lv_nmos w=0.5u l=0.13u $ latch nmos, half the pair
XM10 ho1 ho2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ latch pmos, weak
XM11 ho2 ho1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ latch pmos, weak
XM12 ho1 ckn vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum precharge
XM13 ho2 ckn vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum precharge
XM14 hx1 ckn vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum precharge
XM15 hx2 ckn vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum precharge

* buffer high comparator outputs, equal loads whatever the latch holds
XM16 hs ho1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum, same load on both sides
XM17 hs ho1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, same load on both sides
XM18 hr ho2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum, same load on both sides
XM19 hr ho2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, same load on both sides

* high result latch, NOR pair holds while both sides precharge
XM20 hp1 hr vdd vdd sg13_lv_pmos w=1u l=0.13u $ series pair, twice the nmos
XM21 hi hib hp1 vdd sg13_lv_pmos w=1u l=0.13u $ series pair, twice the nmos
XM22 hi hr vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum nor
XM23 hi hib vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum nor
XM24 hp2 hs vdd vdd sg13_lv_pmos w=1u l=0.13u $ series pair, twice the nmos
XM25 hib hi hp2 vdd sg13_lv_pmos w=1u l=0.13u $ series pair, twice the nmos
XM26 hib hs vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum nor
XM27 hib hi vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum nor

* low comparator, PMOS StrongARM for the 0.4 V common mode
XM28 lt ckp vdd vdd sg13_lv_pmos w=1u l=0.13u $ small tail, the decision has 5 ns
XM29 lx1 vctrl lt vdd sg13_lv_pmos w=1u l=0.13u $ small pair keeps the kickback under 1 mV
XM30 lx2 vlo lt vdd sg13_lv_pmos w=1u l=0.13u $ matches the vctrl side
XM31 lo1 lo2 lx1 vdd sg13_lv_pmos w=1u l=0.13u $ latch pmos, twice the nmos
XM32 lo2 lo1 lx2 vdd sg13_lv_pmos w=1u l=0.13u $ latch pmos, twice the nmos
XM33 lo1 lo2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ latch nmos
XM34 lo2 lo1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ latch nmos
XM35 lo1 ckp vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum reset
XM36 lo2 ckp vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum reset
XM37 lx1 ckp vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum reset
XM38 lx2 ckp vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum reset

* buffer low comparator outputs
XM39 ls lo1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum, same load on both sides
XM40 ls lo1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, same load on both sides
XM41 lr lo2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum, same load on both sides
XM42 lr lo2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, same load on both sides

* low result latch, NAND pair holds while both sides reset
XM43 lo ls vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum nand
XM44 lo lob vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum nand
XM45 lo ls ln1 vss sg13_lv_nmos w=0.5u l=0.13u $ minimum nand stack
XM46 ln1 lob vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum nand stack
XM47 lob lr vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum nand
XM48 lob lo vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum nand
XM49 lob lr ln2 vss sg13_lv_nmos w=0.5u l=0.13u $ minimum nand stack
XM50 ln2 lo vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum nand stack
.ends vwin
