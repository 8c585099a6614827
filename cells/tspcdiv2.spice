* TSPC divide-by-2
.subckt tspcdiv2 clk q qb vdd vss

* sample stage, transparent while clk is low
XM1 n1 d vdd vdd sg13_lv_pmos w=1u l=0.13u
XM2 s1 clk n1 vdd sg13_lv_pmos w=1u l=0.13u
XM3 s1 d vss vss sg13_lv_nmos w=0.5u l=0.13u

* precharge and evaluate stage
XM4 s2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XM5 s2 s1 n2 vss sg13_lv_nmos w=1u l=0.13u
XM6 n2 clk vss vss sg13_lv_nmos w=1u l=0.13u

* output stage, d is the inverted state and feeds back
XM7 d s2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XM8 d clk n3 vss sg13_lv_nmos w=1u l=0.13u
XM9 n3 s2 vss vss sg13_lv_nmos w=1u l=0.13u

* output inverters
XM10 q d vdd vdd sg13_lv_pmos w=1u l=0.13u
XM11 q d vss vss sg13_lv_nmos w=0.5u l=0.13u
XM12 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u
XM13 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends tspcdiv2
