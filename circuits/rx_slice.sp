* rx_slice: receiver of one data slice, half-rate on the forwarded strobe
.subckt rx_slice pad dqs_p dqs_n en cal rst
+ v0 v1 v2 v3 v4 v5 v6 v7 vl0 vl1 vl2 vl3 vl4 vl5 vl6 vl7 vh0 vh1 vh2 vh3 vh4 vh5 vh6 vh7
+ ve0 ve1 ve2 ve3 ve4 ve5 ve6 ve7 vc0 vc1 vc2 vc3 vc4 vc5 vc6 vc7
+ even_coarse1 even_coarse2 even_coarse3 even_coarse4 even_coarse5 even_coarse6 even_coarse7 even_coarse8 even_coarse9 even_coarse10 even_fine0 even_fine1 even_fine2 even_fine3 even_fine4
+ odd_coarse1 odd_coarse2 odd_coarse3 odd_coarse4 odd_coarse5 odd_coarse6 odd_coarse7 odd_coarse8 odd_coarse9 odd_coarse10 odd_fine0 odd_fine1 odd_fine2 odd_fine3 odd_fine4
+ e0_t0 e0_t1 e0_t2 e0_t3 e0_t4 e0_t5 e0_t6 e0_t7 e0_ts e0_r0 e0_r1 e0_r2 e0_r3 e0_rs e0_w0 e0_w1 e0_w2 e0_w3 e0_w4
+ e1_t0 e1_t1 e1_t2 e1_t3 e1_t4 e1_t5 e1_t6 e1_t7 e1_ts e1_r0 e1_r1 e1_r2 e1_r3 e1_rs e1_w0 e1_w1 e1_w2 e1_w3 e1_w4
+ e2_t0 e2_t1 e2_t2 e2_t3 e2_t4 e2_t5 e2_t6 e2_t7 e2_ts e2_r0 e2_r1 e2_r2 e2_r3 e2_rs e2_w0 e2_w1 e2_w2 e2_w3 e2_w4
+ ee_t0 ee_t1 ee_t2 ee_t3 ee_t4 ee_t5 ee_t6 ee_t7 ee_ts ee_r0 ee_r1 ee_r2 ee_r3 ee_rs ee_w0 ee_w1 ee_w2 ee_w3 ee_w4
+ o0_t0 o0_t1 o0_t2 o0_t3 o0_t4 o0_t5 o0_t6 o0_t7 o0_ts o0_r0 o0_r1 o0_r2 o0_r3 o0_rs o0_w0 o0_w1 o0_w2 o0_w3 o0_w4
+ o1_t0 o1_t1 o1_t2 o1_t3 o1_t4 o1_t5 o1_t6 o1_t7 o1_ts o1_r0 o1_r1 o1_r2 o1_r3 o1_rs o1_w0 o1_w1 o1_w2 o1_w3 o1_w4
+ o2_t0 o2_t1 o2_t2 o2_t3 o2_t4 o2_t5 o2_t6 o2_t7 o2_ts o2_r0 o2_r1 o2_r2 o2_r3 o2_rs o2_w0 o2_w1 o2_w2 o2_w3 o2_w4
+ oe_t0 oe_t1 oe_t2 oe_t3 oe_t4 oe_t5 oe_t6 oe_t7 oe_ts oe_r0 oe_r1 oe_r2 oe_r3 oe_rs oe_w0 oe_w1 oe_w2 oe_w3 oe_w4
+ e0_q0 e0_q1 e0_q2 e0_q3 e1_q0 e1_q1 e1_q2 e1_q3 e2_q0 e2_q1 e2_q2 e2_q3 ee_q0 ee_q1 ee_q2 ee_q3
+ o0_q0 o0_q1 o0_q2 o0_q3 o1_q0 o1_q1 o1_q2 o1_q3 o2_q0 o2_q1 o2_q2 o2_q3 oe_q0 oe_q1 oe_q2 oe_q3
+ clk1g vdd vddq vss params: wire_factor=2

* front end: a reference and a preamp for each threshold and for the error slicer, and the
* calibration reference that every preamp's pad-side gate takes under cal
xterm pad en vddq vss rx_term
xbias en nbias vdd vss rx_bias
xvref v0 v1 v2 v3 v4 v5 v6 v7 vref vddq vss rx_vref
xvref_low vl0 vl1 vl2 vl3 vl4 vl5 vl6 vl7 vref_low vddq vss rx_vref
xvref_high vh0 vh1 vh2 vh3 vh4 vh5 vh6 vh7 vref_high vddq vss rx_vref
xvref_err ve0 ve1 ve2 ve3 ve4 ve5 ve6 ve7 vref_err vddq vss rx_vref
xvref_cal vc0 vc1 vc2 vc3 vc4 vc5 vc6 vc7 vcal vddq vss rx_vref
xpre pad vref vcal cal pre_p pre_n nbias vdd vss rx_preamp
xpre_low pad vref_low vcal cal pre_low_p pre_low_n nbias vdd vss rx_preamp
xpre_high pad vref_high vcal cal pre_high_p pre_high_n nbias vdd vss rx_preamp
xpre_err pad vref_err vcal cal pre_err_p pre_err_n nbias vdd vss rx_preamp

* routes: each preamp to its two summers, clocks to four slicers and four deserialisers
* wire_factor scales the slicer bank's wire loads, its summers' and slicers' own included: 2 for
* sign-off, where nothing analog is drawn, and 1 for the estimated loads
Cr_pre_p pre_p vss {2f*cfactor*wire_factor}
Cr_pre_n pre_n vss {2f*cfactor*wire_factor}
Cr_pre_low_p pre_low_p vss {2f*cfactor*wire_factor}
Cr_pre_low_n pre_low_n vss {2f*cfactor*wire_factor}
Cr_pre_high_p pre_high_p vss {2f*cfactor*wire_factor}
Cr_pre_high_n pre_high_n vss {2f*cfactor*wire_factor}
Cr_pre_err_p pre_err_p vss {2f*cfactor*wire_factor}
Cr_pre_err_n pre_err_n vss {2f*cfactor*wire_factor}
Cr_clk_even clk_even vss {3f*cfactor*wire_factor}
Cr_clk_odd clk_odd vss {3f*cfactor*wire_factor}

* strobe and divider
xstrobe dqs_p dqs_n en
+ even_coarse1 even_coarse2 even_coarse3 even_coarse4 even_coarse5 even_coarse6 even_coarse7 even_coarse8 even_coarse9 even_coarse10 even_fine0 even_fine1 even_fine2 even_fine3 even_fine4
+ odd_coarse1 odd_coarse2 odd_coarse3 odd_coarse4 odd_coarse5 odd_coarse6 odd_coarse7 odd_coarse8 odd_coarse9 odd_coarse10 odd_fine0 odd_fine1 odd_fine2 odd_fine3 odd_fine4
+ nbias clk_even clk_odd vdd vss rx_strobe
xdiv clk_even rst clk1g vdd vss rx_clkdiv

* even phase: the odd data slicers drive its DFE pairs
xse0 pre_low_p pre_low_n e0_p e0_n e0_t0 e0_t1 e0_t2 e0_t3 e0_t4 e0_t5 e0_t6 e0_t7 e0_ts e0_r0 e0_r1 e0_r2 e0_r3 e0_rs
+ e0_w0 e0_w1 e0_w2 e0_w3 e0_w4 o0_q o0_qb o1_q o1_qb o2_q o2_qb nbias vdd vss rx_summer wire_factor={wire_factor}
xse1 pre_p pre_n e1_p e1_n e1_t0 e1_t1 e1_t2 e1_t3 e1_t4 e1_t5 e1_t6 e1_t7 e1_ts e1_r0 e1_r1 e1_r2 e1_r3 e1_rs
+ e1_w0 e1_w1 e1_w2 e1_w3 e1_w4 o0_q o0_qb o1_q o1_qb o2_q o2_qb nbias vdd vss rx_summer wire_factor={wire_factor}
xse2 pre_high_p pre_high_n e2_p e2_n e2_t0 e2_t1 e2_t2 e2_t3 e2_t4 e2_t5 e2_t6 e2_t7 e2_ts e2_r0 e2_r1 e2_r2 e2_r3 e2_rs
+ e2_w0 e2_w1 e2_w2 e2_w3 e2_w4 o0_q o0_qb o1_q o1_qb o2_q o2_qb nbias vdd vss rx_summer wire_factor={wire_factor}
xsee pre_err_p pre_err_n ee_p ee_n ee_t0 ee_t1 ee_t2 ee_t3 ee_t4 ee_t5 ee_t6 ee_t7 ee_ts ee_r0 ee_r1 ee_r2 ee_r3 ee_rs
+ ee_w0 ee_w1 ee_w2 ee_w3 ee_w4 o0_q o0_qb o1_q o1_qb o2_q o2_qb nbias vdd vss rx_summer wire_factor={wire_factor}
xke0 e0_p e0_n clk_even e0_q e0_qb vdd vss rx_slicer wire_factor={wire_factor}
xke1 e1_p e1_n clk_even e1_q e1_qb vdd vss rx_slicer wire_factor={wire_factor}
xke2 e2_p e2_n clk_even e2_q e2_qb vdd vss rx_slicer wire_factor={wire_factor}
xkee ee_p ee_n clk_even ee_q ee_qb vdd vss rx_slicer wire_factor={wire_factor}
xde0 e0_q clk_even clk1g e0_q0 e0_q1 e0_q2 e0_q3 vdd vss rx_deser4
xde1 e1_q clk_even clk1g e1_q0 e1_q1 e1_q2 e1_q3 vdd vss rx_deser4
xde2 e2_q clk_even clk1g e2_q0 e2_q1 e2_q2 e2_q3 vdd vss rx_deser4
xdee ee_q clk_even clk1g ee_q0 ee_q1 ee_q2 ee_q3 vdd vss rx_deser4

* odd phase: the even data slicers drive its DFE pairs
xso0 pre_low_p pre_low_n o0_p o0_n o0_t0 o0_t1 o0_t2 o0_t3 o0_t4 o0_t5 o0_t6 o0_t7 o0_ts o0_r0 o0_r1 o0_r2 o0_r3 o0_rs
+ o0_w0 o0_w1 o0_w2 o0_w3 o0_w4 e0_q e0_qb e1_q e1_qb e2_q e2_qb nbias vdd vss rx_summer wire_factor={wire_factor}
xso1 pre_p pre_n o1_p o1_n o1_t0 o1_t1 o1_t2 o1_t3 o1_t4 o1_t5 o1_t6 o1_t7 o1_ts o1_r0 o1_r1 o1_r2 o1_r3 o1_rs
+ o1_w0 o1_w1 o1_w2 o1_w3 o1_w4 e0_q e0_qb e1_q e1_qb e2_q e2_qb nbias vdd vss rx_summer wire_factor={wire_factor}
xso2 pre_high_p pre_high_n o2_p o2_n o2_t0 o2_t1 o2_t2 o2_t3 o2_t4 o2_t5 o2_t6 o2_t7 o2_ts o2_r0 o2_r1 o2_r2 o2_r3 o2_rs
+ o2_w0 o2_w1 o2_w2 o2_w3 o2_w4 e0_q e0_qb e1_q e1_qb e2_q e2_qb nbias vdd vss rx_summer wire_factor={wire_factor}
xsoe pre_err_p pre_err_n oe_p oe_n oe_t0 oe_t1 oe_t2 oe_t3 oe_t4 oe_t5 oe_t6 oe_t7 oe_ts oe_r0 oe_r1 oe_r2 oe_r3 oe_rs
+ oe_w0 oe_w1 oe_w2 oe_w3 oe_w4 e0_q e0_qb e1_q e1_qb e2_q e2_qb nbias vdd vss rx_summer wire_factor={wire_factor}
xko0 o0_p o0_n clk_odd o0_q o0_qb vdd vss rx_slicer wire_factor={wire_factor}
xko1 o1_p o1_n clk_odd o1_q o1_qb vdd vss rx_slicer wire_factor={wire_factor}
xko2 o2_p o2_n clk_odd o2_q o2_qb vdd vss rx_slicer wire_factor={wire_factor}
xkoe oe_p oe_n clk_odd oe_q oe_qb vdd vss rx_slicer wire_factor={wire_factor}
xdo0 o0_q clk_odd clk1g o0_q0 o0_q1 o0_q2 o0_q3 vdd vss rx_deser4
xdo1 o1_q clk_odd clk1g o1_q0 o1_q1 o1_q2 o1_q3 vdd vss rx_deser4
xdo2 o2_q clk_odd clk1g o2_q0 o2_q1 o2_q2 o2_q3 vdd vss rx_deser4
xdoe oe_q clk_odd clk1g oe_q0 oe_q1 oe_q2 oe_q3 vdd vss rx_deser4

* DFE routes across the phases
Cr_e0_q e0_q vss {1f*cfactor*wire_factor}
Cr_e0_qb e0_qb vss {1f*cfactor*wire_factor}
Cr_e1_q e1_q vss {1f*cfactor*wire_factor}
Cr_e1_qb e1_qb vss {1f*cfactor*wire_factor}
Cr_e2_q e2_q vss {1f*cfactor*wire_factor}
Cr_e2_qb e2_qb vss {1f*cfactor*wire_factor}
Cr_o0_q o0_q vss {1f*cfactor*wire_factor}
Cr_o0_qb o0_qb vss {1f*cfactor*wire_factor}
Cr_o1_q o1_q vss {1f*cfactor*wire_factor}
Cr_o1_qb o1_qb vss {1f*cfactor*wire_factor}
Cr_o2_q o2_q vss {1f*cfactor*wire_factor}
Cr_o2_qb o2_qb vss {1f*cfactor*wire_factor}
.ends rx_slice
