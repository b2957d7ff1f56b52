rx_summer bench: gain at the operating codes, DAC steps and ranges, output tau and DFE settling, in the slice's conditions
.param thr=0 trim=0 weight=0 dzero=0 done=0 dtwo=0 vcode=128
* the slicer bank's wire loads: 2 for sign-off, 1 for the estimated view
.param wire_factor=2
.include ../circuits/rx_bias.sp
.include ../circuits/rx_vref.sp
.include ../circuits/rx_preamp.sp
.include ../circuits/rx_summer.sp
.include ../circuits/rx_slicer.sp

* one register output for each code bit, sign and magnitude
.subckt codebit q vss params: level=0
Vlevel source vss {level}
Rout source q 1k
.ends
.func bit(c, k) {floor(abs(c)/2**k) - 2*floor(abs(c)/2**(k+1))}

* output stage of the slicer's SR latch (Npq1 and the Nq1, Nq2 stack), which drives every DFE input
.subckt latch_output in out vdd vss
Nup out in vdd vdd pmos_slvt l=20n nfin=10 asej=7.3e-15 adej=7.3e-15 psej=5.4e-07 pdej=5.4e-07
Ndowna out in stack vss nmos_slvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07
Ndownb stack in vss vss nmos_slvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07
Cw_stack stack vss {0.15f*cfactor}
.ends

* summer at zero codes with its slicer held in precharge, the preamp's second load as in rx_slice
.subckt zero_summer inp inn d0 d0b d1 d1b d2 d2b nbias vdd vss
Xzero zero vss codebit level=0
Xsummer inp inn outp outn zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ d0 d0b d1 d1b d2 d2b nbias vdd vss rx_summer wire_factor={wire_factor}
Xclock clk vss codebit level=0
Xslicer outp outn clk q qb vdd vss rx_slicer wire_factor={wire_factor}
.ends

* supplies and bias
Vdd vdd 0 {vdd}
Vq vddq 0 {vddq}
Xen en 0 codebit level={vdd}
Xbias en nbias vdd 0 rx_bias

* reference at each threshold's code, set below
Xc0 c0 0 codebit level={vdd*bit(vcode,0)}
Xc1 c1 0 codebit level={vdd*bit(vcode,1)}
Xc2 c2 0 codebit level={vdd*bit(vcode,2)}
Xc3 c3 0 codebit level={vdd*bit(vcode,3)}
Xc4 c4 0 codebit level={vdd*bit(vcode,4)}
Xc5 c5 0 codebit level={vdd*bit(vcode,5)}
Xc6 c6 0 codebit level={vdd*bit(vcode,6)}
Xc7 c7 0 codebit level={vdd*bit(vcode,7)}
Xref c0 c1 c2 c3 c4 c5 c6 c7 vref vddq 0 rx_vref

* pad through 48 ohm into the real preamp, calibration off, its route to its two summers
Vpad padsrc 0 dc {0.75*vddq} ac 1
Rpad padsrc pad 48
Xcal cal 0 codebit level=0
Xpre pad vref vref cal inp inn nbias vdd 0 rx_preamp
Cr_inp inp 0 {2f*cfactor*wire_factor}
Cr_inn inn 0 {2f*cfactor*wire_factor}

* codes
Xt0 t0 0 codebit level={vdd*bit(thr,0)}
Xt1 t1 0 codebit level={vdd*bit(thr,1)}
Xt2 t2 0 codebit level={vdd*bit(thr,2)}
Xt3 t3 0 codebit level={vdd*bit(thr,3)}
Xt4 t4 0 codebit level={vdd*bit(thr,4)}
Xt5 t5 0 codebit level={vdd*bit(thr,5)}
Xt6 t6 0 codebit level={vdd*bit(thr,6)}
Xt7 t7 0 codebit level={vdd*bit(thr,7)}
Xts ts 0 codebit level={vdd*(thr<0)}
Xr0 r0 0 codebit level={vdd*bit(trim,0)}
Xr1 r1 0 codebit level={vdd*bit(trim,1)}
Xr2 r2 0 codebit level={vdd*bit(trim,2)}
Xr3 r3 0 codebit level={vdd*bit(trim,3)}
Xrs rs 0 codebit level={vdd*(trim<0)}
Xw0 w0 0 codebit level={vdd*bit(weight,0)}
Xw1 w1 0 codebit level={vdd*bit(weight,1)}
Xw2 w2 0 codebit level={vdd*bit(weight,2)}
Xw3 w3 0 codebit level={vdd*bit(weight,3)}
Xw4 w4 0 codebit level={vdd*bit(weight,4)}

* previous decisions from latch output stages, driven from 15 ps edges behind 50 ohm; d0 toggles in the transient
Vd0 d0drive 0 dc {vdd*(1-dzero)} pwl(0 {vdd} 300p {vdd} 315p 0 700p 0 715p {vdd})
Vd0b d0bdrive 0 dc {vdd*dzero} pwl(0 0 300p 0 315p {vdd} 700p {vdd} 715p 0)
Rd0 d0drive d0in 50
Rd0b d0bdrive d0bin 50
Xd0 d0in d0 vdd 0 latch_output
Xd0b d0bin d0b vdd 0 latch_output
Vd1 d1drive 0 dc {vdd*(1-done)}
Vd1b d1bdrive 0 dc {vdd*done}
Rd1 d1drive d1in 50
Rd1b d1bdrive d1bin 50
Xd1 d1in d1 vdd 0 latch_output
Xd1b d1bin d1b vdd 0 latch_output
Vd2 d2drive 0 dc {vdd*(1-dtwo)}
Vd2b d2bdrive 0 dc {vdd*dtwo}
Rd2 d2drive d2in 50
Rd2b d2bdrive d2bin 50
Xd2 d2in d2 vdd 0 latch_output
Xd2b d2bin d2b vdd 0 latch_output
Cr_d0 d0 0 {1f*cfactor*wire_factor}
Cr_d0b d0b 0 {1f*cfactor*wire_factor}
Cr_d1 d1 0 {1f*cfactor*wire_factor}
Cr_d1b d1b 0 {1f*cfactor*wire_factor}
Cr_d2 d2 0 {1f*cfactor*wire_factor}
Cr_d2b d2b 0 {1f*cfactor*wire_factor}

* the summer on its own supply, whose current is its power
Vsummer vddsummer 0 {vdd}
Xsummer inp inn outp outn t0 t1 t2 t3 t4 t5 t6 t7 ts r0 r1 r2 r3 rs w0 w1 w2 w3 w4 d0 d0b d1 d1b d2 d2b nbias vddsummer 0 rx_summer wire_factor={wire_factor}
Xother inp inn d0 d0b d1 d1b d2 d2b nbias vdd 0 zero_summer

* real slicer as load, held in precharge by its clock driver
Xclock clk 0 codebit level=0
Xslicer outp outn clk q qb vdd 0 rx_slicer wire_factor={wire_factor}

.control
set noaskquit
set failures = 0
op
let x = v(vddq)
set vq = $&x
* each threshold's reference code, outer thresholds a main cursor from the centre (0.66 of a level at tt)
let x = floor((0.75 - 0.5703)*256/0.36 + 0.5)
set code_mid = $&x
let x = floor((0.75 - 0.66/6 - 0.5703)*256/0.36 + 0.5)
set code_low = $&x
let x = floor((0.75 + 0.66/6 - 0.5703)*256/0.36 + 0.5)
set code_high = $&x

* operating codes: threshold vernier and the DFE weight for h1 near 17 mV at the pad
* gain at each threshold, previous decisions all high and all low, each preamp at its own reference

alterparam vcode=$code_low
alterparam thr=2
alterparam weight=21
alterparam dzero=1
alterparam done=1
alterparam dtwo=1
reset
op
let x = v(vref) - 0.08
set from = $&x
let x = v(vref) + 0.08
set to = $&x
dc vpad $from $to 0.2m
let vo = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let x_low_up = -1
meas dc x_low_up find vin when vo=0
set x_low_up = $&x_low_up
let slope = deriv(vo)/deriv(vin)
let cmo = (v(outp) + v(outn))/2
let g_low_up = -1
meas dc g_low_up find slope when vo=0
set g_low_up = $&g_low_up
let cm_low_up = -1
meas dc cm_low_up find cmo when vo=0
set cm_low_up = $&cm_low_up
if x_low_up = -1 | g_low_up < 0
  let failures = $failures + 1
  set failures = $&failures
end

alterparam vcode=$code_low
alterparam thr=2
alterparam weight=21
alterparam dzero=0
alterparam done=0
alterparam dtwo=0
reset
op
let x = v(vref) - 0.08
set from = $&x
let x = v(vref) + 0.08
set to = $&x
dc vpad $from $to 0.2m
let vo = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let x_low_down = -1
meas dc x_low_down find vin when vo=0
set x_low_down = $&x_low_down
let slope = deriv(vo)/deriv(vin)
let cmo = (v(outp) + v(outn))/2
let g_low_down = -1
meas dc g_low_down find slope when vo=0
set g_low_down = $&g_low_down
let cm_low_down = -1
meas dc cm_low_down find cmo when vo=0
set cm_low_down = $&cm_low_down
if x_low_down = -1 | g_low_down < 0
  let failures = $failures + 1
  set failures = $&failures
end

let gain = $g_low_up
if $g_low_down < gain
  let gain = $g_low_down
end
set gain_thr_low = $&gain
let cm = ($cm_low_up + $cm_low_down)/2
set out_cm_low = $&cm

alterparam vcode=$code_mid
alterparam thr=2
alterparam weight=21
alterparam dzero=1
alterparam done=1
alterparam dtwo=1
reset
op
let x = v(vref) - 0.08
set from = $&x
let x = v(vref) + 0.08
set to = $&x
dc vpad $from $to 0.2m
let vo = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let x_mid_up = -1
meas dc x_mid_up find vin when vo=0
set x_mid_up = $&x_mid_up
let slope = deriv(vo)/deriv(vin)
let cmo = (v(outp) + v(outn))/2
let g_mid_up = -1
meas dc g_mid_up find slope when vo=0
set g_mid_up = $&g_mid_up
let cm_mid_up = -1
meas dc cm_mid_up find cmo when vo=0
set cm_mid_up = $&cm_mid_up
if x_mid_up = -1 | g_mid_up < 0
  let failures = $failures + 1
  set failures = $&failures
end

alterparam vcode=$code_mid
alterparam thr=2
alterparam weight=21
alterparam dzero=0
alterparam done=0
alterparam dtwo=0
reset
op
let x = v(vref) - 0.08
set from = $&x
let x = v(vref) + 0.08
set to = $&x
dc vpad $from $to 0.2m
let vo = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let x_mid_down = -1
meas dc x_mid_down find vin when vo=0
set x_mid_down = $&x_mid_down
let slope = deriv(vo)/deriv(vin)
let cmo = (v(outp) + v(outn))/2
let g_mid_down = -1
meas dc g_mid_down find slope when vo=0
set g_mid_down = $&g_mid_down
let cm_mid_down = -1
meas dc cm_mid_down find cmo when vo=0
set cm_mid_down = $&cm_mid_down
if x_mid_down = -1 | g_mid_down < 0
  let failures = $failures + 1
  set failures = $&failures
end

let gain = $g_mid_up
if $g_mid_down < gain
  let gain = $g_mid_down
end
set gain_thr_mid = $&gain
let cm = ($cm_mid_up + $cm_mid_down)/2
set out_cm_mid = $&cm

alterparam vcode=$code_high
alterparam thr=2
alterparam weight=21
alterparam dzero=1
alterparam done=1
alterparam dtwo=1
reset
op
let x = v(vref) - 0.08
set from = $&x
let x = v(vref) + 0.08
set to = $&x
dc vpad $from $to 0.2m
let vo = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let x_high_up = -1
meas dc x_high_up find vin when vo=0
set x_high_up = $&x_high_up
let slope = deriv(vo)/deriv(vin)
let cmo = (v(outp) + v(outn))/2
let g_high_up = -1
meas dc g_high_up find slope when vo=0
set g_high_up = $&g_high_up
let cm_high_up = -1
meas dc cm_high_up find cmo when vo=0
set cm_high_up = $&cm_high_up
if x_high_up = -1 | g_high_up < 0
  let failures = $failures + 1
  set failures = $&failures
end

alterparam vcode=$code_high
alterparam thr=2
alterparam weight=21
alterparam dzero=0
alterparam done=0
alterparam dtwo=0
reset
op
let x = v(vref) - 0.08
set from = $&x
let x = v(vref) + 0.08
set to = $&x
dc vpad $from $to 0.2m
let vo = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let x_high_down = -1
meas dc x_high_down find vin when vo=0
set x_high_down = $&x_high_down
let slope = deriv(vo)/deriv(vin)
let cmo = (v(outp) + v(outn))/2
let g_high_down = -1
meas dc g_high_down find slope when vo=0
set g_high_down = $&g_high_down
let cm_high_down = -1
meas dc cm_high_down find cmo when vo=0
set cm_high_down = $&cm_high_down
if x_high_down = -1 | g_high_down < 0
  let failures = $failures + 1
  set failures = $&failures
end

let gain = $g_high_up
if $g_high_down < gain
  let gain = $g_high_down
end
set gain_thr_high = $&gain
let cm = ($cm_high_up + $cm_high_down)/2
set out_cm_high = $&cm

let span = ($x_mid_up - $x_mid_down)/2
set dfe_operating = $&span

* threshold DAC at the middle reference: step near zero, full scale and step there
alterparam vcode=$code_mid
alterparam thr=0
alterparam weight=0
alterparam dzero=0
alterparam done=1
alterparam dtwo=0
reset
op
let x = v(vref) - 0.08
set from = $&x
let x = v(vref) + 0.08
set to = $&x
dc vpad $from $to 0.2m
let vo = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let x_zero = -1
meas dc x_zero find vin when vo=0
set x_zero = $&x_zero
let slope = deriv(vo)/deriv(vin)
let cmo = (v(outp) + v(outn))/2
let g_zero = -1
meas dc g_zero find slope when vo=0
set g_zero = $&g_zero
let cm_zero = -1
meas dc cm_zero find cmo when vo=0
set cm_zero = $&cm_zero
if x_zero = -1 | g_zero < 0
  let failures = $failures + 1
  set failures = $&failures
end

alterparam thr=1
reset
op
let x = v(vref) - 0.08
set from = $&x
let x = v(vref) + 0.08
set to = $&x
dc vpad $from $to 0.2m
let vo = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let x_thr1 = -1
meas dc x_thr1 find vin when vo=0
set x_thr1 = $&x_thr1
if x_thr1 = -1
  let failures = $failures + 1
  set failures = $&failures
end

alterparam thr=255
reset
op
let x = v(vref) - 0.08
set from = $&x
let x = v(vref) + 0.08
set to = $&x
dc vpad $from $to 0.2m
let vo = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let x_thr255 = -1
meas dc x_thr255 find vin when vo=0
set x_thr255 = $&x_thr255
let slope = deriv(vo)/deriv(vin)
let cmo = (v(outp) + v(outn))/2
let g_thr255 = -1
meas dc g_thr255 find slope when vo=0
set g_thr255 = $&g_thr255
let cm_thr255 = -1
meas dc cm_thr255 find cmo when vo=0
set cm_thr255 = $&cm_thr255
if x_thr255 = -1 | g_thr255 < 0
  let failures = $failures + 1
  set failures = $&failures
end

alterparam thr=254
reset
op
let x = v(vref) - 0.08
set from = $&x
let x = v(vref) + 0.08
set to = $&x
dc vpad $from $to 0.2m
let vo = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let x_thr254 = -1
meas dc x_thr254 find vin when vo=0
set x_thr254 = $&x_thr254
if x_thr254 = -1
  let failures = $failures + 1
  set failures = $&failures
end

alterparam thr=-255
reset
op
let x = v(vref) - 0.08
set from = $&x
let x = v(vref) + 0.08
set to = $&x
dc vpad $from $to 0.2m
let vo = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let x_thrneg = -1
meas dc x_thrneg find vin when vo=0
set x_thrneg = $&x_thrneg
if x_thrneg = -1
  let failures = $failures + 1
  set failures = $&failures
end

let thr_step_zero = $x_thr1 - $x_zero
let thr_full_scale = $x_thr255 - $x_zero
let thr_full_scale_neg = $x_thrneg - $x_zero
let thr_step_full = $x_thr255 - $x_thr254
set thr_step_zero = $&thr_step_zero
set thr_full_scale = $&thr_full_scale
set thr_full_scale_neg = $&thr_full_scale_neg
set thr_step_full = $&thr_step_full

* trim DAC
alterparam thr=0
alterparam trim=1
reset
op
let x = v(vref) - 0.08
set from = $&x
let x = v(vref) + 0.08
set to = $&x
dc vpad $from $to 0.2m
let vo = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let x_trim1 = -1
meas dc x_trim1 find vin when vo=0
set x_trim1 = $&x_trim1
if x_trim1 = -1
  let failures = $failures + 1
  set failures = $&failures
end

alterparam trim=15
reset
op
let x = v(vref) - 0.08
set from = $&x
let x = v(vref) + 0.08
set to = $&x
dc vpad $from $to 0.2m
let vo = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let x_trim15 = -1
meas dc x_trim15 find vin when vo=0
set x_trim15 = $&x_trim15
if x_trim15 = -1
  let failures = $failures + 1
  set failures = $&failures
end

alterparam trim=-15
reset
op
let x = v(vref) - 0.08
set from = $&x
let x = v(vref) + 0.08
set to = $&x
dc vpad $from $to 0.2m
let vo = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let x_trimneg = -1
meas dc x_trimneg find vin when vo=0
set x_trimneg = $&x_trimneg
if x_trimneg = -1
  let failures = $failures + 1
  set failures = $&failures
end

let trim_step = $x_trim1 - $x_zero
let trim_full_scale = $x_trim15 - $x_zero
let trim_full_scale_neg = $x_trimneg - $x_zero
set trim_step = $&trim_step
set trim_full_scale = $&trim_full_scale
set trim_full_scale_neg = $&trim_full_scale_neg

* DFE weight: one pair toggled, the other two opposed, codes 0 to 4 and 31
alterparam trim=0
alterparam weight=0
alterparam dzero=0
reset
op
let x = v(vref) - 0.08
set from = $&x
let x = v(vref) + 0.08
set to = $&x
dc vpad $from $to 0.2m
let vo = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let x_w0lo = -1
meas dc x_w0lo find vin when vo=0
set x_w0lo = $&x_w0lo
if x_w0lo = -1
  let failures = $failures + 1
  set failures = $&failures
end

alterparam dzero=1
reset
op
let x = v(vref) - 0.08
set from = $&x
let x = v(vref) + 0.08
set to = $&x
dc vpad $from $to 0.2m
let vo = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let x_w0hi = -1
meas dc x_w0hi find vin when vo=0
set x_w0hi = $&x_w0hi
if x_w0hi = -1
  let failures = $failures + 1
  set failures = $&failures
end

let shift = ($x_w0hi - $x_w0lo)/2
set shift0 = $&shift

alterparam trim=0
alterparam weight=1
alterparam dzero=0
reset
op
let x = v(vref) - 0.08
set from = $&x
let x = v(vref) + 0.08
set to = $&x
dc vpad $from $to 0.2m
let vo = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let x_w1lo = -1
meas dc x_w1lo find vin when vo=0
set x_w1lo = $&x_w1lo
if x_w1lo = -1
  let failures = $failures + 1
  set failures = $&failures
end

alterparam dzero=1
reset
op
let x = v(vref) - 0.08
set from = $&x
let x = v(vref) + 0.08
set to = $&x
dc vpad $from $to 0.2m
let vo = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let x_w1hi = -1
meas dc x_w1hi find vin when vo=0
set x_w1hi = $&x_w1hi
if x_w1hi = -1
  let failures = $failures + 1
  set failures = $&failures
end

let shift = ($x_w1hi - $x_w1lo)/2
set shift1 = $&shift

alterparam trim=0
alterparam weight=2
alterparam dzero=0
reset
op
let x = v(vref) - 0.08
set from = $&x
let x = v(vref) + 0.08
set to = $&x
dc vpad $from $to 0.2m
let vo = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let x_w2lo = -1
meas dc x_w2lo find vin when vo=0
set x_w2lo = $&x_w2lo
if x_w2lo = -1
  let failures = $failures + 1
  set failures = $&failures
end

alterparam dzero=1
reset
op
let x = v(vref) - 0.08
set from = $&x
let x = v(vref) + 0.08
set to = $&x
dc vpad $from $to 0.2m
let vo = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let x_w2hi = -1
meas dc x_w2hi find vin when vo=0
set x_w2hi = $&x_w2hi
if x_w2hi = -1
  let failures = $failures + 1
  set failures = $&failures
end

let shift = ($x_w2hi - $x_w2lo)/2
set shift2 = $&shift

alterparam trim=0
alterparam weight=3
alterparam dzero=0
reset
op
let x = v(vref) - 0.08
set from = $&x
let x = v(vref) + 0.08
set to = $&x
dc vpad $from $to 0.2m
let vo = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let x_w3lo = -1
meas dc x_w3lo find vin when vo=0
set x_w3lo = $&x_w3lo
if x_w3lo = -1
  let failures = $failures + 1
  set failures = $&failures
end

alterparam dzero=1
reset
op
let x = v(vref) - 0.08
set from = $&x
let x = v(vref) + 0.08
set to = $&x
dc vpad $from $to 0.2m
let vo = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let x_w3hi = -1
meas dc x_w3hi find vin when vo=0
set x_w3hi = $&x_w3hi
if x_w3hi = -1
  let failures = $failures + 1
  set failures = $&failures
end

let shift = ($x_w3hi - $x_w3lo)/2
set shift3 = $&shift

alterparam trim=0
alterparam weight=4
alterparam dzero=0
reset
op
let x = v(vref) - 0.08
set from = $&x
let x = v(vref) + 0.08
set to = $&x
dc vpad $from $to 0.2m
let vo = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let x_w4lo = -1
meas dc x_w4lo find vin when vo=0
set x_w4lo = $&x_w4lo
if x_w4lo = -1
  let failures = $failures + 1
  set failures = $&failures
end

alterparam dzero=1
reset
op
let x = v(vref) - 0.08
set from = $&x
let x = v(vref) + 0.08
set to = $&x
dc vpad $from $to 0.2m
let vo = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let x_w4hi = -1
meas dc x_w4hi find vin when vo=0
set x_w4hi = $&x_w4hi
if x_w4hi = -1
  let failures = $failures + 1
  set failures = $&failures
end

let shift = ($x_w4hi - $x_w4lo)/2
set shift4 = $&shift

alterparam trim=0
alterparam weight=31
alterparam dzero=0
reset
op
let x = v(vref) - 0.08
set from = $&x
let x = v(vref) + 0.08
set to = $&x
dc vpad $from $to 0.2m
let vo = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let x_w31lo = -1
meas dc x_w31lo find vin when vo=0
set x_w31lo = $&x_w31lo
if x_w31lo = -1
  let failures = $failures + 1
  set failures = $&failures
end

alterparam dzero=1
reset
op
let x = v(vref) - 0.08
set from = $&x
let x = v(vref) + 0.08
set to = $&x
dc vpad $from $to 0.2m
let vo = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let x_w31hi = -1
meas dc x_w31hi find vin when vo=0
set x_w31hi = $&x_w31hi
if x_w31hi = -1
  let failures = $failures + 1
  set failures = $&failures
end

let shift = ($x_w31hi - $x_w31lo)/2
set shift31 = $&shift

let steps = vector(4)
let steps[0] = $shift1 - $shift0
let steps[1] = $shift2 - $shift1
let steps[2] = $shift3 - $shift2
let steps[3] = $shift4 - $shift3
let dfe_step = vecmax(steps)
let dfe_step_min = vecmin(steps)
let dfe_zero = $shift0
let dfe_full_scale = $shift31
let dfe_step_mean = ($shift31 - $shift0)/31
set dfe_step = $&dfe_step
set dfe_step_min = $&dfe_step_min
set dfe_zero = $&dfe_zero
set dfe_full_scale = $&dfe_full_scale
set dfe_step_mean = $&dfe_step_mean

* pad at the crossing with d0 low and d1, d2 high, then d0 rises through its latch output
alterparam thr=2
alterparam weight=21
alterparam dzero=0
alterparam done=1
alterparam dtwo=1
reset
op
let x = v(vref) - 0.08
set from = $&x
let x = v(vref) + 0.08
set to = $&x
dc vpad $from $to 0.2m
let vo = v(outp) - v(outn)
let pad_step = -1
meas dc pad_step when vo=0
set pad_step = $&pad_step
if pad_step = -1
  let failures = $failures + 1
  set failures = $&failures
end
alter vpad dc = $pad_step
op
let supply = -i(vsummer)
set supply_current = $&supply
ac dec 20 1e8 1e11
let gac = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
let g3 = gac[0]/sqrt(2)
let bw = -1
meas ac bw when gac=g3 fall=1
if bw < 0
  let failures = $failures + 1
  set failures = $&failures
end
set summer_bw = $&bw
* The summer's time constant is its own pole, from its output over its input: a step through the real
* preamp also carries the preamp's pole, near 10 ps at ss, and a DFE step the latch output's edge.
let tau = 1/(2*pi*bw)
set summer_tau_s = $&tau

* DFE settling from the edge of d0 at its latch output to 90 % of the output's step
tran 0.25p 1000p
let vo = v(outp) - v(outn)
let tedge = -1
meas tran tedge when v(d0)=0.5*v(vdd) rise=1
let vdfe0 = 0
meas tran vdfe0 find vo at=295p
let vdfe1 = 0
meas tran vdfe1 find vo at=690p
let v90 = vdfe0 + 0.9*(vdfe1 - vdfe0)
let t90 = -1
meas tran t90 when vo=v90 cross=last from=300p to=695p
if tedge < 0 | t90 < 0 | vdfe1 = vdfe0
  let failures = $failures + 1
  set failures = $&failures
end
let settle = t90 - tedge
set dfe_settle_s = $&settle

echo "gain_thr_low = $gain_thr_low"
echo "gain_thr_mid = $gain_thr_mid"
echo "gain_thr_high = $gain_thr_high"
echo "gain_zero_code = $g_zero"
echo "gain_full_scale = $g_thr255"
echo "out_cm_low_v = $out_cm_low"
echo "out_cm_mid_v = $out_cm_mid"
echo "out_cm_high_v = $out_cm_high"
echo "dfe_operating_v = $dfe_operating"
echo "thr_step_zero_v = $thr_step_zero"
echo "thr_step_full_v = $thr_step_full"
echo "thr_full_scale_v = $thr_full_scale"
echo "thr_full_scale_neg_v = $thr_full_scale_neg"
echo "trim_step_v = $trim_step"
echo "trim_full_scale_v = $trim_full_scale"
echo "trim_full_scale_neg_v = $trim_full_scale_neg"
echo "dfe_zero_v = $dfe_zero"
echo "dfe_step_v = $dfe_step"
echo "dfe_step_min_v = $dfe_step_min"
echo "dfe_step_mean_v = $dfe_step_mean"
echo "dfe_full_scale_v = $dfe_full_scale"
echo "supply_current_a = $supply_current"
echo "summer_tau_s = $summer_tau_s"
echo "summer_bw_hz = $summer_bw"
echo "dfe_settle_s = $dfe_settle_s"
echo "failures = $failures"
.endc
.end
