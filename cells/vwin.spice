* vctrl window comparators, followers and preamplifiers in front of StrongARM latches
.subckt vwin vctrl vlo vhi clk lo hi vdd vss

* Each comparator sees vctrl and its tap through a matched pair of source followers, then a
* resistor-loaded preamplifier (gain about 6), then a StrongARM latch clocked by clk (the
* reference, deciding on its falling edge) and an SR latch. The low side has a second small stage
* between its preamplifier and its latch, which keeps the latch's kick off the preamplifier. The followers and the preamplifier
* pairs are large against the kit's mismatch (A = 3.9 mV um nmos, 2.2 mV um pmos), and the latch's
* own offset is divided by the preamplifier's gain. vctrl sees follower gates only: the pmos
* follower has its n-well on its source and a current-source load, so its gate charge hardly moves
* with vctrl, and the nmos follower leaves about (1 - 1/n) of its gate, some 22 fF. Nothing on
* vctrl is switched, so nothing is sampled from it. Every mirror uses its diode's finger width:
* the kit's pmos model loses current per um beyond about 16 um a finger.

* bias, about 5 uA from a resistor, mirrored to every follower and tail
XRB1 pb rb vss rppd w=0.5u l=135u $ half of 140 kohm, sets 5 uA at tt
XRB2 rb vss vss rppd w=0.5u l=135u $ half of 140 kohm
XMB1 pb pb vdd vdd sg13_lv_pmos w=16u l=2u ng=2 $ pmos reference diode, wide so the sources need little drop
XMB2 nb pb vdd vdd sg13_lv_pmos w=16u l=2u ng=2 $ copy of XMB1 into the nmos reference
XMB3 nb nb vss vss sg13_lv_nmos w=8u l=4u ng=2 $ nmos reference diode, the sinks' density

* high side: nmos followers shift vctrl and vhi down by one Vgs
XMH1 vdd vctrl fhc vss sg13_lv_nmos w=12u l=1u ng=2 $ 12 um2, 1.13 mV a device against its twin
XMH2 vdd vhi fht vss sg13_lv_nmos w=12u l=1u ng=2 $ matches XMH1
XMH3 fhc nb vss vss sg13_lv_nmos w=8u l=4u ng=2 $ 5 uA sink, 32 um2 against its current mismatch
XMH4 fht nb vss vss sg13_lv_nmos w=8u l=4u ng=2 $ matches XMH3
XCH1 fhc vss cap_cmim w=18u l=18u $ 0.5 pF holds the follower against the latch's kick
XCH2 fht vss cap_cmim w=18u l=18u $ matches XCH1

* high preamplifier: pmos pair at about 0.45 V, n-well on its tail, resistor loads
XMH5 hpt pb vdd vdd sg13_lv_pmos w=32u l=2u ng=4 $ 10 uA tail, 8 um fingers as every pmos mirror here
XMH6 hpa fhc hpt hpt sg13_lv_pmos w=20u l=1u ng=2 $ 20 um2, 0.49 mV a device, weak inversion for gain
XMH7 hpb fht hpt hpt sg13_lv_pmos w=20u l=1u ng=2 $ matches XMH6
XRH1 hpa vss vss rppd w=0.5u l=150u $ 80 kohm load, 0.42 V at 5 uA
XRH2 hpb vss vss rppd w=0.5u l=150u $ matches XRH1

* low side: pmos followers shift vctrl and vlo up by one Vsg (about 0.38 V), n-well on the source
XML1 vss vctrl flc flc sg13_lv_pmos w=32u l=1u ng=4 $ 32 um2, 0.39 mV a device; 1 um has the lowest Vsg
XML2 vss vlo flt flt sg13_lv_pmos w=32u l=1u ng=4 $ matches XML1
XML3 flc pb vdd vdd sg13_lv_pmos w=16u l=2u ng=2 $ 5 uA source: the follower's output resistance sets the latch's memory
XML4 flt pb vdd vdd sg13_lv_pmos w=16u l=2u ng=2 $ matches XML3
XCL1 flc vss cap_cmim w=18u l=18u $ 0.5 pF holds the follower against the latch's kick
XCL2 flt vss cap_cmim w=18u l=18u $ matches XCL1

* low preamplifier: nmos pair at about 0.85 V, resistor loads
XML5 lpt nb vss vss sg13_lv_nmos w=16u l=4u ng=4 $ 10 uA tail, 4 um fingers as every nmos mirror here
XML6 lpa flc lpt vss sg13_lv_nmos w=20u l=3u ng=2 $ 60 um2, 0.50 mV a device
XML7 lpb flt lpt vss sg13_lv_nmos w=20u l=3u ng=2 $ matches XML6
XRL1 vdd lpa vss rppd w=0.5u l=150u $ 80 kohm load, 0.44 V at 5 uA, the latch's inputs near 0.75 V
XRL2 vdd lpb vss rppd w=0.5u l=150u $ matches XRL1

* low second stage: a small nmos pair between the preamplifier and the latch, which keeps the latch's
* kick off the preamplifier and the followers, and divides the latch's offset once more
XML8 lqt nb vss vss sg13_lv_nmos w=8u l=4u ng=2 $ 5 uA tail
XML9 lqa lpa lqt vss sg13_lv_nmos w=4u l=1u $ 4 um2, its offset divided by the preamplifier's gain
XML10 lqb lpb lqt vss sg13_lv_nmos w=4u l=1u $ matches XML9
XRL3 vdd lqa vss rppd w=0.5u l=150u $ 80 kohm load, 0.21 V at 2.5 uA
XRL4 vdd lqb vss rppd w=0.5u l=150u $ matches XRL3

* split clk into aligned phases
XM1 ckn clk vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives the low latch clock
XM2 ckn clk vss vss sg13_lv_nmos w=0.5u l=0.13u $ half the pmos
XM3 ckp vdd clk vss sg13_lv_nmos w=0.5u l=0.13u $ always on, delay matches the inverter
XM4 ckp vss clk vdd sg13_lv_pmos w=0.5u l=0.13u $ always on, delay matches the inverter

* low latch: nmos StrongARM on the low preamplifier, evaluating while clk is low
* lqb rises above lqa when vctrl falls below vlo.
XM5 lt ckn vss vss sg13_lv_nmos w=1u l=0.13u $ small tail, the decision has 2 ns
XM6 lx1 lqb lt vss sg13_lv_nmos w=1u l=0.26u $ small: little kick, its offset divided by both gains
XM7 lx2 lqa lt vss sg13_lv_nmos w=1u l=0.26u $ matches XM6
XM8 lo1 lo2 lx1 vss sg13_lv_nmos w=1u l=0.26u $ latch nmos, 0.26 um2 against its offset
XM9 lo2 lo1 lx2 vss sg13_lv_nmos w=1u l=0.26u $ matches XM8
XM10 lo1 lo2 vdd vdd sg13_lv_pmos w=1u l=0.26u $ latch pmos, 0.26 um2
XM11 lo2 lo1 vdd vdd sg13_lv_pmos w=1u l=0.26u $ matches XM10
XM12 lo1 ckn vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum precharge
XM13 lo2 ckn vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum precharge
XM14 lx1 ckn vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum precharge
XM15 lx2 ckn vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum precharge

* buffer the low latch outputs, equal loads whatever the SR latch holds
XM16 ls lo1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum, same load on both sides
XM17 ls lo1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, same load on both sides
XM18 lr lo2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum, same load on both sides
XM19 lr lo2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, same load on both sides

* low result latch, NOR pair holds while both sides precharge
XM20 lp1 lr vdd vdd sg13_lv_pmos w=1u l=0.13u $ series pair, twice the nmos
XM21 lo lob lp1 vdd sg13_lv_pmos w=1u l=0.13u $ series pair, twice the nmos
XM22 lo lr vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum nor
XM23 lo lob vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum nor
XM24 lp2 ls vdd vdd sg13_lv_pmos w=1u l=0.13u $ series pair, twice the nmos
XM25 lob lo lp2 vdd sg13_lv_pmos w=1u l=0.13u $ series pair, twice the nmos
XM26 lob ls vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum nor
XM27 lob lo vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum nor

* high latch: pmos StrongARM on the high preamplifier, evaluating while clk is low
* hpa falls below hpb when vctrl rises above vhi.
XM28 ht ckp vdd vdd sg13_lv_pmos w=1u l=0.13u $ small tail, the decision has 2 ns
XM29 hx1 hpa ht vdd sg13_lv_pmos w=2u l=0.25u $ 0.5 um2: small kick on the preamplifier, offset divided by its gain
XM30 hx2 hpb ht vdd sg13_lv_pmos w=2u l=0.25u $ matches XM29
XM31 ho1 ho2 hx1 vdd sg13_lv_pmos w=1u l=0.13u $ latch pmos, twice the nmos
XM32 ho2 ho1 hx2 vdd sg13_lv_pmos w=1u l=0.13u $ latch pmos, twice the nmos
XM33 ho1 ho2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ latch nmos
XM34 ho2 ho1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ latch nmos
XM35 ho1 ckp vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum reset
XM36 ho2 ckp vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum reset
XM37 hx1 ckp vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum reset
XM38 hx2 ckp vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum reset

* buffer the high latch outputs
XM39 hs ho1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum, same load on both sides
XM40 hs ho1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, same load on both sides
XM41 hr ho2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum, same load on both sides
XM42 hr ho2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, same load on both sides

* high result latch, NAND pair holds while both sides reset
XM43 hi hs vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum nand
XM44 hi hib vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum nand
XM45 hi hs hn1 vss sg13_lv_nmos w=0.5u l=0.13u $ minimum nand stack
XM46 hn1 hib vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum nand stack
XM47 hib hr vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum nand
XM48 hib hi vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum nand
XM49 hib hr hn2 vss sg13_lv_nmos w=0.5u l=0.13u $ minimum nand stack
XM50 hn2 hi vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum nand stack
.ends vwin
