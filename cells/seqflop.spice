* Quadrature sequence sampler
.subckt seqflop ckp ckn dp dn en q vbn vdd vss

* master latch, holds the data from the falling edge of ckp
* Sample at the falling edge of I, where Q sits at its maximum when I leads Q.
XM1 ma ckp tm vss sg13_lv_nmos w=8u l=0.13u ng=4 $ divider latch scaled to 0.5 mA
XM2 mb ckn tm vss sg13_lv_nmos w=8u l=0.13u ng=4 $ divider latch scaled to 0.5 mA
XM3 mn dp ma vss sg13_lv_nmos w=8u l=0.13u ng=4 $ divider latch scaled to 0.5 mA
XM4 mp dn ma vss sg13_lv_nmos w=8u l=0.13u ng=4 $ divider latch scaled to 0.5 mA
XM5 mn mp mb vss sg13_lv_nmos w=8u l=0.13u ng=4 $ divider latch scaled to 0.5 mA
XM6 mp mn mb vss sg13_lv_nmos w=8u l=0.13u ng=4 $ divider latch scaled to 0.5 mA
XR1 vdd mp vss rppd w=1u l=3u $ about 850 ohm, 0.4 V swing
XR2 vdd mn vss rppd w=1u l=3u $ about 850 ohm, 0.4 V swing
XM7 tmd vbn vss vss sg13_lv_nmos w=25u l=0.5u ng=5 $ 0.5 mA from the 100 uA reference

* slave latch, transparent while ckn is high
XM8 sa ckn ts vss sg13_lv_nmos w=8u l=0.13u ng=4 $ as the master
XM9 sb ckp ts vss sg13_lv_nmos w=8u l=0.13u ng=4 $ as the master
XM10 sn mp sa vss sg13_lv_nmos w=8u l=0.13u ng=4 $ as the master
XM11 sp mn sa vss sg13_lv_nmos w=8u l=0.13u ng=4 $ as the master
XM12 sn sp sb vss sg13_lv_nmos w=8u l=0.13u ng=4 $ as the master
XM13 sp sn sb vss sg13_lv_nmos w=8u l=0.13u ng=4 $ as the master
XR3 vdd sp vss rppd w=1u l=3u $ as the master
XR4 vdd sn vss rppd w=1u l=3u $ as the master
XM14 tsd vbn vss vss sg13_lv_nmos w=25u l=0.5u ng=5 $ as the master

* slow CML to CMOS, out falls when sp is above sn
XM15 pg sn ta vss sg13_lv_nmos w=2u l=0.13u $ small pair, the output is nearly static
XM16 out sp ta vss sg13_lv_nmos w=2u l=0.13u $ small pair, the output is nearly static
XM17 pg pg vdd vdd sg13_lv_pmos w=4u l=0.25u $ lifts out to 1.1 V at ss when sp is low
XM18 out pg vdd vdd sg13_lv_pmos w=4u l=0.25u $ lifts out to 1.1 V at ss when sp is low
XM19 tad vbn vss vss sg13_lv_nmos w=2.5u l=0.5u $ 50 uA from the 100 uA reference
XM20 out en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ clears q while en is low

* output inverter
* Raise the threshold to about 0.7 V, because out only falls to about 0.4 V.
XM21 q out vdd vdd sg13_lv_pmos w=1u l=0.13u $ strong pull-up
XM22 q out vss vss sg13_lv_nmos w=0.3u l=0.25u $ weak pull-down

* tail enable
* Switch the tails' drains and leave their gates on vbn, as in the buffer.
XM23 tm en tmd vss sg13_lv_nmos w=30u l=0.13u ng=3 $ about 15 mV at 0.45 mA, ss
XM24 ts en tsd vss sg13_lv_nmos w=30u l=0.13u ng=3 $ as XM23
XM25 ta en tad vss sg13_lv_nmos w=2u l=0.13u $ about 25 mV at 45 uA, ss
.ends seqflop
