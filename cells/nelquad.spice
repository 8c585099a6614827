* nelquad analog top

* quadrature core, its coils and the four buffers on the tanks
.subckt nelquad_core vctrl ti_p ti_n tq_p tq_n ii_p ii_n iq_p iq_n ck_ip ck_in ck_qp ck_qn
+ b0 b1 b2 b3 core_en full_en vbn vdd vss

* quadrature core and its coils
xcore ti_p ti_n tq_p tq_n vctrl b0 b1 b2 b3 core_en vbn vdd vss qvco
xcoil_i ti_p ti_n vdd coil
xcoil_q tq_p tq_n vdd coil

* full-rate output buffers
xout_i ti_p ti_n ck_ip ck_in full_en vbn vdd vss cmlbuf
xout_q tq_p tq_n ck_qp ck_qn full_en vbn vdd vss cmlbuf

* internal buffers, on with the core
xint_i ti_p ti_n ii_p ii_n core_en vbn vdd vss cmlbuf
xint_q tq_p tq_n iq_p iq_n core_en vbn vdd vss cmlbuf

* estimated wire loads, 0.1 fF/um
cw_ii_p ii_p vss 15f
cw_ii_n ii_n vss 15f
cw_iq_p iq_p vss 15f
cw_iq_n iq_n vss 15f
.ends nelquad_core

* clock generator: core, dividers and sequence flop
.subckt nelquad_clock vctrl fb seq ck_ip ck_in ck_qp ck_qn hck_ip hck_in hck_qp hck_qn
+ b0 b1 b2 b3 core_en full_en half_en seq_en vbn vdd vss

* core and tank buffers
xtank vctrl ti_p ti_n tq_p tq_n ii_p ii_n iq_p iq_n ck_ip ck_in ck_qp ck_qn
+ b0 b1 b2 b3 core_sw full_sw vbn vdd vss nelquad_core

* feedback divider by 32
xd1 ii_p ii_n d1_ip d1_in d1_qp d1_qn core_sw vbn vdd vss cmldiv2
xd2 d1_ip d1_in d2_ip d2_in d2_qp d2_qn core_sw vbn vdd vss cmldiv2
xlevel d2_ip d2_in c1440 core_sw vbn vdd vss cml2cmos
xt1 c1440 c720 c720_b vdd vss tspcdiv2
xt2 c720 c360 c360_b vdd vss tspcdiv2
xt3 c360 fb_div fb_div_b vdd vss tspcdiv2

* detector input, matched by the reference's buffer
xfbbuf fb_div fb vdd vss clkbuf

* half-rate path, D3 and hout pairs widened for their offsets
xd3 iq_p iq_n d3_ip d3_in d3_qp d3_qn half_sw vbn vdd vss cmldiv2 scale=3
xhout_i d3_ip d3_in hck_ip hck_in half_sw vbn vdd vss cmlbuf pair=3.5
xhout_q d3_qp d3_qn hck_qp hck_qn half_sw vbn vdd vss cmlbuf pair=3.5

* sequence check
xseq ii_p ii_n iq_p iq_n seq_en seq vbn vdd vss seqflop

* enable buffers, a size unit for every 26 um2 of switch gate
* The controller's output cells are rated for 0.3 pF, against up to 2 pF of switch gate on an enable.
xen_core core_en core_sw vdd vss enbuf size=8 $ 201 um2, 2.0 pF: qvco, int buffers, D1, D2, cml2cmos
xen_full full_en full_sw vdd vss enbuf size=2 $ 52 um2, 0.43 pF: out buffers
xen_half half_en half_sw vdd vss enbuf size=7 $ 177 um2, 1.8 pF: D3 at scale=3, hout buffers

* estimated wire loads, 0.1 fF/um
cw_d1_ip d1_ip vss 8f
cw_d1_in d1_in vss 8f
cw_d3_ip d3_ip vss 8f
cw_d3_in d3_in vss 8f
cw_d3_qp d3_qp vss 8f
cw_d3_qn d3_qn vss 8f
cw_fb fb vss 10f
.ends nelquad_clock

* whole analog part of the IP
.subckt nelquad ref fb fb2 clk90 seq lo hi
+ ck_ip ck_in ck_qp ck_qn hck_ip hck_in hck_qp hck_qn
+ b0 b1 b2 b3 core_en cp_en hold full_en half_en seq_en vdd vss

* bias and references
xbias vbn vbp vhold vlo vhi vdd vss bias

* clock generator
xclock vctrl fb seq ck_ip ck_in ck_qp ck_qn hck_ip hck_in hck_qp hck_qn
+ b0 b1 b2 b3 core_en full_en half_en seq_en vbn vdd vss nelquad_clock

* reference into the detector and clk90, through the fb buffer's twin
xrefbuf ref ref_buf vdd vss clkbuf

* loop
xpfd ref_buf fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb vctrl cp_en hold vhold vbn vbp vdd vss cp
xlf vctrl vss lf

* counter and register clocks
xt4 fb fb2 fb2_b vdd vss tspcdiv2
xt5 ref_buf clk90 clk90_b vdd vss tspcdiv2

* control window
* The comparators decide on the reference's falling edge, half a cycle away from the pump pulse,
* and the controller reads them half a cycle later on clk90.
xwin vctrl vlo vhi ref lo hi vdd vss vwin

* estimated wire loads, 0.1 fF/um
cw_vctrl vctrl vss 20f
cw_ref ref_buf vss 10f
cw_clk90 clk90 vss 10f
cw_vbn vbn vss 30f
.ends nelquad
