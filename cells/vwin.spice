* vctrl window comparators
.subckt vwin vctrl vlo vhi clk lo hi vdd vss

* split clk into aligned phases, the always-on gate matches the inverter delay so the two kickbacks cancel
XM1 ckn clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XM2 ckn clk vss vss sg13_lv_nmos w=0.5u l=0.13u
XM3 ckp vdd clk vss sg13_lv_nmos w=0.5u l=0.13u
XM4 ckp vss clk vdd sg13_lv_pmos w=0.5u l=0.13u

* high comparator, NMOS StrongARM evaluating while clk is low
XM5 ht ckn vss vss sg13_lv_nmos w=1u l=0.13u
XM6 hx1 vctrl ht vss sg13_lv_nmos w=1u l=0.13u
XM7 hx2 vhi ht vss sg13_lv_nmos w=1u l=0.13u
XM8 ho1 ho2 hx1 vss sg13_lv_nmos w=0.5u l=0.13u
XM9 ho2 ho1 hx2 vss sg13_lv_nmos w=0.5u l=0.13u
XM10 ho1 ho2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM11 ho2 ho1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM12 ho1 ckn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XM13 ho2 ckn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XM14 hx1 ckn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XM15 hx2 ckn vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* buffer high comparator outputs, equal loads whatever the latch holds
XM16 hs ho1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM17 hs ho1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XM18 hr ho2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM19 hr ho2 vss vss sg13_lv_nmos w=0.3u l=0.13u

* high result latch, NOR pair holds while both sides precharge
XM20 hp1 hr vdd vdd sg13_lv_pmos w=1u l=0.13u
XM21 hi hib hp1 vdd sg13_lv_pmos w=1u l=0.13u
XM22 hi hr vss vss sg13_lv_nmos w=0.5u l=0.13u
XM23 hi hib vss vss sg13_lv_nmos w=0.5u l=0.13u
XM24 hp2 hs vdd vdd sg13_lv_pmos w=1u l=0.13u
XM25 hib hi hp2 vdd sg13_lv_pmos w=1u l=0.13u
XM26 hib hs vss vss sg13_lv_nmos w=0.5u l=0.13u
XM27 hib hi vss vss sg13_lv_nmos w=0.5u l=0.13u

* low comparator, PMOS StrongARM for the 0.4 V common mode
XM28 lt ckp vdd vdd sg13_lv_pmos w=1u l=0.13u
XM29 lx1 vctrl lt vdd sg13_lv_pmos w=1u l=0.13u
XM30 lx2 vlo lt vdd sg13_lv_pmos w=1u l=0.13u
XM31 lo1 lo2 lx1 vdd sg13_lv_pmos w=1u l=0.13u
XM32 lo2 lo1 lx2 vdd sg13_lv_pmos w=1u l=0.13u
XM33 lo1 lo2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XM34 lo2 lo1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XM35 lo1 ckp vss vss sg13_lv_nmos w=0.3u l=0.13u
XM36 lo2 ckp vss vss sg13_lv_nmos w=0.3u l=0.13u
XM37 lx1 ckp vss vss sg13_lv_nmos w=0.3u l=0.13u
XM38 lx2 ckp vss vss sg13_lv_nmos w=0.3u l=0.13u

* buffer low comparator outputs
XM39 ls lo1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM40 ls lo1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XM41 lr lo2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM42 lr lo2 vss vss sg13_lv_nmos w=0.3u l=0.13u

* low result latch, NAND pair holds while both sides reset
XM43 lo ls vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM44 lo lob vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM45 lo ls ln1 vss sg13_lv_nmos w=0.5u l=0.13u
XM46 ln1 lob vss vss sg13_lv_nmos w=0.5u l=0.13u
XM47 lob lr vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM48 lob lo vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM49 lob lr ln2 vss sg13_lv_nmos w=0.5u l=0.13u
XM50 ln2 lo vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends vwin
