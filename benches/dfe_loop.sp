DFE loop: strobe edge to settled summer output, latch outputs loaded as in the slice
.param vcm=0.5
* the slicer bank's wire loads: 2 for sign-off, 1 for the estimated view
.param wire_factor=2
.func bit(c, k) {floor(c/2**k) - 2*floor(c/2**(k+1))}
.include ../circuits/rx_summer.sp
.include ../circuits/rx_slicer.sp
.include ../circuits/rx_deser4.sp

* The pass-gate nodes of rx_deser4 float at DC.
.option rshunt=1e10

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

Vdd vdd 0 {vdd}

* bias line: 40 uA into a four-fin diode
Ibias vdd nbias 40u
Nbias nbias nbias 0 0 nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07

* 4 GHz strobe with 15 ps edges behind 50 ohm, rising at 100 ps + k 250 ps
Vclk clkdrive 0 pulse(0 {vdd} 100p 15p 15p 110p 250p)
Rclk clkdrive clk 50

* 1 GHz word clock, 80 ps after every fourth strobe edge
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
