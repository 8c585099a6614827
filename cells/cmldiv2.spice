* CML divide-by-2 with quadrature outputs
* D3 takes scale=3, three latches in parallel, because its offsets and its edges into the wide hout
* pairs set the half-rate I/Q error. D1 and D2 keep scale=1.
.subckt cmldiv2 ckp ckn ip in qp qn en vbn vdd vss scale=1

* master latch, tracks while ckp is high
XM1 ma ckp tm vss sg13_lv_nmos w={12u*scale} l=0.13u ng={6*scale} $ steers the tail with 0.3 Vppd of clock, scaled so D3's edges stay fast into the hout pairs
XM2 mb ckn tm vss sg13_lv_nmos w={12u*scale} l=0.13u ng={6*scale} $ steers the tail with 0.3 Vppd of clock, scaled so D3's edges stay fast into the hout pairs
XM3 in qn ma vss sg13_lv_nmos w={10u*scale} l=0.13u ng={5*scale} $ tracking pair, small to keep the self-resonance near 3 GHz
XM4 ip qp ma vss sg13_lv_nmos w={10u*scale} l=0.13u ng={5*scale} $ tracking pair, small to keep the self-resonance near 3 GHz
XM5 in ip mb vss sg13_lv_nmos w={20u*scale} l=0.13u ng={10*scale} $ latch pair, twice the tracking pair for hold gain at ss
XM6 ip in mb vss sg13_lv_nmos w={20u*scale} l=0.13u ng={10*scale} $ latch pair, twice the tracking pair for hold gain at ss
XR1 vdd ip vss rppd w={2u*scale} l=3.5u $ about 490 ohm over scale, loop gain near 3
XR2 vdd in vss rppd w={2u*scale} l=3.5u $ about 490 ohm over scale, loop gain near 3
XM7 tmd vbn vss vss sg13_lv_nmos w={75u*scale} l=0.5u ng={15*scale} $ 1.5 mA nominal times scale, about 1.2 mA at the tail's own drain voltage

* slave latch, tracks while ckn is high
XM8 sa ckn ts vss sg13_lv_nmos w={12u*scale} l=0.13u ng={6*scale} $ as the master
XM9 sb ckp ts vss sg13_lv_nmos w={12u*scale} l=0.13u ng={6*scale} $ as the master
XM10 qn ip sa vss sg13_lv_nmos w={10u*scale} l=0.13u ng={5*scale} $ as the master
XM11 qp in sa vss sg13_lv_nmos w={10u*scale} l=0.13u ng={5*scale} $ as the master
XM12 qn qp sb vss sg13_lv_nmos w={20u*scale} l=0.13u ng={10*scale} $ as the master
XM13 qp qn sb vss sg13_lv_nmos w={20u*scale} l=0.13u ng={10*scale} $ as the master
XR3 vdd qp vss rppd w={2u*scale} l=3.5u $ as the master
XR4 vdd qn vss rppd w={2u*scale} l=3.5u $ as the master
XM14 tsd vbn vss vss sg13_lv_nmos w={75u*scale} l=0.5u ng={15*scale} $ as the master

* tail enable
* Switch the tails' drains and leave their gates on vbn, as in the buffer.
XM15 tm en tmd vss sg13_lv_nmos w={160u*scale} l=0.13u ng={16*scale} $ about 5 mV at 1.2 mA times scale, ss, where the tail has only 0.1 V
XM16 ts en tsd vss sg13_lv_nmos w={160u*scale} l=0.13u ng={16*scale} $ as XM15
.ends cmldiv2
