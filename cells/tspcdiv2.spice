* TSPC divide-by-2
.subckt tspcdiv2 clk q qb vdd vss

* sample stage, transparent while clk is low
XM1 n1 d vdd vdd sg13_lv_pmos w=1u l=0.13u $ series pair, twice the nmos
XM2 s1 clk n1 vdd sg13_lv_pmos w=1u l=0.13u $ series pair, twice the nmos
XM3 s1 d vss vss sg13_lv_nmos w=0.5u l=0.13u $ small, only discharges s1

* precharge and evaluate stage
XM4 s2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u $ precharge within a quarter period at 4 GHz, ss
XM5 s2 s1 n2 vss sg13_lv_nmos w=1u l=0.13u $ stacked evaluate
XM6 n2 clk vss vss sg13_lv_nmos w=1u l=0.13u $ stacked evaluate

* output stage, d is the inverted state and feeds back
XM7 d s2 vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives d and the output inverter
XM8 d clk n3 vss sg13_lv_nmos w=1u l=0.13u $ stacked pull-down
XM9 n3 s2 vss vss sg13_lv_nmos w=1u l=0.13u $ stacked pull-down

* buffer the state out
XM10 q d vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives the next clock input, about 5 fF
XM11 q d vss vss sg13_lv_nmos w=0.5u l=0.13u $ balanced edges with the pmos
XM12 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u $ same as the q inverter
XM13 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u $ same as the q inverter
.ends tspcdiv2
