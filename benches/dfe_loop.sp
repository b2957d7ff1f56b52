DFE loop: strobe edge to settled summer output, latch outputs loaded as in the slice
.param vcm=0.5
* the slicer bank's wire loads: 2 for sign-off, 1 for the estimated view
.param wire_factor=2
.func bit(c, k) {floor(c/2**k) - 2*floor(c/2**(k+1))}
.include ../circuits/rx_summer.sp
.include ../circuits/rx_slicer.sp
.include ../circuits/rx_deser4.sp
.include ../circuits/rx_strobe.sp
.include ../circuits/rx_clkdiv.sp
.include ../circuits/rx_bias.sp

* The pass-gate nodes of rx_deser4 float at DC. The operating point with rx_bias's start-up loop
* converges at ff only by gmin stepping from the start (noopiter), as in the model's decks.
.option rshunt=1e10 noopiter

* summer with every code held by its own register output, 5 kohm and 1 fF as in the lane
.subckt coded_summer inp inn outp outn d0 d0b d1 d1b d2 d2b nbias vdd vss weight=0
Rt0 t0 vss 5k
Rt1 t1 vss 5k
Rt2 t2 vss 5k
Rt3 t3 vss 5k
Rt4 t4 vss 5k
Rt5 t5 vss 5k
Rt6 t6 vss 5k
Rt7 t7 vss 5k
Rts ts vss 5k
Rr0 r0 vss 5k
Rr1 r1 vss 5k
Rr2 r2 vss 5k
Rr3 r3 vss 5k
Rrs rs vss 5k
Vw0 w0_level vss {vdd*bit(weight, 0)}
Vw1 w1_level vss {vdd*bit(weight, 1)}
Vw2 w2_level vss {vdd*bit(weight, 2)}
Vw3 w3_level vss {vdd*bit(weight, 3)}
Vw4 w4_level vss {vdd*bit(weight, 4)}
Rw0 w0_level w0 5k
Rw1 w1_level w1 5k
Rw2 w2_level w2 5k
Rw3 w3_level w3 5k
Rw4 w4_level w4 5k
Ct0 t0 vss 1f
Ct1 t1 vss 1f
Ct2 t2 vss 1f
Ct3 t3 vss 1f
Ct4 t4 vss 1f
Ct5 t5 vss 1f
Ct6 t6 vss 1f
Ct7 t7 vss 1f
Cts ts vss 1f
Cr0 r0 vss 1f
Cr1 r1 vss 1f
Cr2 r2 vss 1f
Cr3 r3 vss 1f
Crs rs vss 1f
Cw0 w0 vss 1f
Cw1 w1 vss 1f
Cw2 w2 vss 1f
Cw3 w3 vss 1f
Cw4 w4 vss 1f
Xsummer inp inn outp outn t0 t1 t2 t3 t4 t5 t6 t7 ts r0 r1 r2 r3 rs w0 w1 w2 w3 w4 d0 d0b d1 d1b d2 d2b nbias vdd vss rx_summer wire_factor={wire_factor}
.ends

* deserialiser outputs into the logic
.subckt word_load q vdd vss
Nn z q vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Np z q vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Cz z vss 0.3f
.ends

* The last tap of the strobe's delay line, copied from rx_strobe: the 2-fin inverter of tap 15 with
* the second leg of coarse cell 10, off as at every code below 10, and their wire loads. A copy and
* not a resistor for the tap's output impedance, so that the driver's input has an inverter's edge
* into the tap's own load.
.subckt strobe_tap in tap vdd vss
Ntap_p tap in vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Ntap_n tap in vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nswitch tap code plate vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Nhold plate code vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Ncap vdd plate vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Rcode code vss 5k
Ccode code vss 1f
Cw_tap tap vss {0.15f*cfactor}
Cw_plate plate vss {0.15f*cfactor}
.ends

Vdd vdd 0 {vdd}

* the summers' bias from rx_bias, enabled by a register output
Xbias high nbias vdd 0 rx_bias

* The even clock as the slice makes it: a 16 ps ramp at the delay line's last taps' speed into the
* copy of tap 15, rx_strobe's clock driver, and the even clock's loads in rx_slice: four slicers and
* four deserialisers (the one under test among them), the divider, held in reset, and the route.
* The clock rises through vdd/2 24 to 41 ps (ff to ss) after the ramp's middle at 80 ps + k x 250 ps.
Vtap tapdrive 0 pulse({vdd} 0 72p 16p 16p 109p 250p)
Rtap tapdrive tap14 50
Xtap tap14 tap15 vdd 0 strobe_tap
Xdriver tap15 clk vdd 0 rx_strobe_driver
Cr_clk clk 0 {3f*cfactor*wire_factor}
Xdiv clk high clk1g_div vdd 0 rx_clkdiv

* 1 GHz word clock, 66 to 83 ps (ss to ff) after every fourth strobe edge
Vclk1g clk1g_drive 0 pulse(0 {vdd} 180p 15p 15p 485p 1000p)
Rclk1g clk1g_drive clk1g 50

* data into the first summer: 30 mV differential, sign flips every strobe period
Vinp inp_drive 0 pulse({vcm-15m} {vcm+15m} 0 20p 20p 230p 500p)
Vinn inn_drive 0 pulse({vcm+15m} {vcm-15m} 0 20p 20p 230p 500p)
Rsrcp inp_drive inp 50
Rsrcn inn_drive inn 50

* quiet inputs of the loaded summers, and the static decisions of the other two slicers
Vcm cm_drive 0 {vcm}
Rcm cm_drive cm 50
Rhigh vdd high 5k
Rlow low 0 5k
Chigh high 0 1f
Clow low 0 1f
Rprecharge precharge 0 5k

* first summer and the slicer under test, no DFE weight
Xsummera inp inn outpa outna high low low high high low nbias vdd 0 coded_summer weight=0
Xslicera outpa outna clk q qb vdd 0 rx_slicer wire_factor={wire_factor}

* latch outputs loaded as in the slice: the d0 pairs of four summers of the other phase,
* a deserialiser input and 1 fF routes
Xsummerb cm cm outpb outnb q qb high low low high nbias vdd 0 coded_summer weight=31
Xsummerc cm cm outpc outnc q qb high low low high nbias vdd 0 coded_summer weight=31
Xsummerd cm cm outpd outnd q qb high low low high nbias vdd 0 coded_summer weight=31
Xsummere cm cm outpe outne q qb high low low high nbias vdd 0 coded_summer weight=31
Cr_q q 0 {1f*cfactor*wire_factor}
Cr_qb qb 0 {1f*cfactor*wire_factor}
Xdeser q clk clk1g w0 w1 w2 w3 vdd 0 rx_deser4
Xword0 w0 vdd 0 word_load
Xword1 w1 vdd 0 word_load
Xword2 w2 vdd 0 word_load
Xword3 w3 vdd 0 word_load

* each loaded summer's own slicer, held in precharge
Xslicerb outpb outnb precharge qsb qbsb vdd 0 rx_slicer wire_factor={wire_factor}
Xslicerc outpc outnc precharge qsc qbsc vdd 0 rx_slicer wire_factor={wire_factor}
Xslicerd outpd outnd precharge qsd qbsd vdd 0 rx_slicer wire_factor={wire_factor}
Xslicere outpe outne precharge qse qbse vdd 0 rx_slicer wire_factor={wire_factor}

* the clock's other three slicers, at 20 mV from the summers' common mode through their 6 kohm
* outputs, and their deserialisers
Vkp kp 0 {0.64*vdd+0.01}
Vkn kn 0 {0.64*vdd-0.01}
Rkp1 kp kp1 {6k*rfactor}
Rkn1 kn kn1 {6k*rfactor}
Rkp2 kp kp2 {6k*rfactor}
Rkn2 kn kn2 {6k*rfactor}
Rkp3 kp kp3 {6k*rfactor}
Rkn3 kn kn3 {6k*rfactor}
Xslicer1 kp1 kn1 clk q1 qb1 vdd 0 rx_slicer wire_factor={wire_factor}
Xslicer2 kp2 kn2 clk q2 qb2 vdd 0 rx_slicer wire_factor={wire_factor}
Xslicer3 kp3 kn3 clk q3 qb3 vdd 0 rx_slicer wire_factor={wire_factor}
Cr_q1 q1 0 {1f*cfactor*wire_factor}
Cr_qb1 qb1 0 {1f*cfactor*wire_factor}
Cr_q2 q2 0 {1f*cfactor*wire_factor}
Cr_qb2 qb2 0 {1f*cfactor*wire_factor}
Cr_q3 q3 0 {1f*cfactor*wire_factor}
Cr_qb3 qb3 0 {1f*cfactor*wire_factor}
Xdeser1 q1 clk clk1g x10 x11 x12 x13 vdd 0 rx_deser4
Xdeser2 q2 clk clk1g x20 x21 x22 x23 vdd 0 rx_deser4
Xdeser3 q3 clk clk1g x30 x31 x32 x33 vdd 0 rx_deser4

.control
set noaskquit
tran 0.25p 1100p
let failures = 0
let vo = v(outpb) - v(outnb)
let half = 0.5*v(vdd)[0]

* two decisions of opposite sign, each from the strobe edge to 90 % of the summer's step
let tedge1 = -1
let tedge2 = -1
let vbefore1 = 0
let vafter1 = 0
let vafter2 = 0
meas tran tedge1 when v(clk)=half rise=3
meas tran tedge2 when v(clk)=half rise=4
meas tran vbefore1 find vo at=595p
meas tran vafter1 find vo at=845p
meas tran vafter2 find vo at=1095p
if tedge1 < 0 | tedge2 < 0
  echo "dfe_loop: no strobe edge"
  let failures = failures + 1
end
let level1 = vbefore1 + 0.9*(vafter1 - vbefore1)
let level2 = vafter1 + 0.9*(vafter2 - vafter1)
let tsettle1 = -1
let tsettle2 = -1
meas tran tsettle1 when vo=level1 cross=last from=600p to=845p
meas tran tsettle2 when vo=level2 cross=last from=850p to=1095p
if tsettle1 < 0 | tsettle2 < 0
  echo "dfe_loop: the summer output did not step"
  let failures = failures + 1
end
let loop1 = tsettle1 - tedge1
let loop2 = tsettle2 - tedge2
let dfe_loop_time = max(loop1, loop2)
let dfe_loop_step = abs(vafter1 - vbefore1)
if dfe_loop_step < 10m
  echo "dfe_loop: step below 10 mV"
  let failures = failures + 1
end

* latch outputs: strobe edge to q and qb crossing half the supply
let tq = -1
let tqb = -1
meas tran tq when v(q)=half cross=1 td=$&tedge1
meas tran tqb when v(qb)=half cross=1 td=$&tedge1
if tq < 0 | tqb < 0
  let failures = failures + 1
end
let latch_q_time = tq - tedge1
let latch_qb_time = tqb - tedge1

echo "dfe_loop_rise = $&loop1"
echo "dfe_loop_fall = $&loop2"
echo "dfe_loop_step = $&dfe_loop_step"
echo "latch_q_time = $&latch_q_time"
echo "latch_qb_time = $&latch_qb_time"
echo "dfe_loop_time = $&dfe_loop_time"
echo "failures = $&failures"
wrdata dfe_loop.txt v(clk) v(q) v(qb) vo v(outpa,outna)
.endc
.end
