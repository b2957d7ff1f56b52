rx_preamp bench: one threshold's reference, preamp and its two summers, gain at each threshold, bandwidth and step
.include ../circuits/rx_bias.sp
.include ../circuits/rx_vref.sp
.include ../circuits/rx_preamp.sp
.include ../circuits/rx_summer.sp
.include ../circuits/rx_slicer.sp

* operating codes: reference, summer threshold vernier and DFE weight near h1 = 17 mV at the pad
.param vcode=128 thr=2 weight=21 trim=0

* one register output for each code bit
.subckt codebit q vss params: level=0
Vlevel source vss {level}
Rout source q 1k
.ends
.func bit(c, k) {floor(abs(c)/2**k) - 2*floor(abs(c)/2**(k+1))}

* summer at its operating codes, previous decisions held at dfe, with its slicer held in precharge
.subckt summer_at_codes inp inn outp outn dfe dfeb nbias vdd vss
Xt0 t0 vss codebit level={vdd*bit(thr,0)}
Xt1 t1 vss codebit level={vdd*bit(thr,1)}
Xt2 t2 vss codebit level={vdd*bit(thr,2)}
Xt3 t3 vss codebit level={vdd*bit(thr,3)}
Xt4 t4 vss codebit level={vdd*bit(thr,4)}
Xt5 t5 vss codebit level={vdd*bit(thr,5)}
Xt6 t6 vss codebit level={vdd*bit(thr,6)}
Xt7 t7 vss codebit level={vdd*bit(thr,7)}
Xts ts vss codebit level={vdd*(thr<0)}
Xr0 r0 vss codebit level={vdd*bit(trim,0)}
Xr1 r1 vss codebit level={vdd*bit(trim,1)}
Xr2 r2 vss codebit level={vdd*bit(trim,2)}
Xr3 r3 vss codebit level={vdd*bit(trim,3)}
Xrs rs vss codebit level={vdd*(trim<0)}
Xw0 w0 vss codebit level={vdd*bit(weight,0)}
Xw1 w1 vss codebit level={vdd*bit(weight,1)}
Xw2 w2 vss codebit level={vdd*bit(weight,2)}
Xw3 w3 vss codebit level={vdd*bit(weight,3)}
Xw4 w4 vss codebit level={vdd*bit(weight,4)}
Rd0 dfe d0 200
Rd0b dfeb d0b 200
Rd1 dfe d1 200
Rd1b dfeb d1b 200
Rd2 dfe d2 200
Rd2b dfeb d2b 200
Xsummer inp inn outp outn t0 t1 t2 t3 t4 t5 t6 t7 ts r0 r1 r2 r3 rs w0 w1 w2 w3 w4 d0 d0b d1 d1b d2 d2b nbias vdd vss rx_summer
Vclk clk vss 0
Xslicer outp outn clk q qb vdd vss rx_slicer
.ends

* supplies and bias
Vdd vdd 0 dc {vdd}
Vq vddq 0 dc {vddq}
Vpre vddpre 0 dc {vdd}
Xbias vdd nbias vdd 0 rx_bias

* reference code, set for each threshold below
Xc0 c0 0 codebit level={vdd*bit(vcode,0)}
Xc1 c1 0 codebit level={vdd*bit(vcode,1)}
Xc2 c2 0 codebit level={vdd*bit(vcode,2)}
Xc3 c3 0 codebit level={vdd*bit(vcode,3)}
Xc4 c4 0 codebit level={vdd*bit(vcode,4)}
Xc5 c5 0 codebit level={vdd*bit(vcode,5)}
Xc6 c6 0 codebit level={vdd*bit(vcode,6)}
Xc7 c7 0 codebit level={vdd*bit(vcode,7)}
Xref c0 c1 c2 c3 c4 c5 c6 c7 vref vddq 0 rx_vref

* pad through 48 ohm, a one-level step across the middle threshold in the transient
.param vstep={vddq/6}
Vpad padsrc 0 dc {0.75*vddq} ac 1 pwl(0 {0.75*vddq-vstep/2} 1n {0.75*vddq-vstep/2} 1.025n {0.75*vddq+vstep/2})
Rpad padsrc pad 48
Vcal calsrc 0 dc 0
Rcal calsrc cal 1k
* the calibration reference on vref itself: under the short the output is the preamp's own offset
Xpre pad vref vref cal outp outn nbias vddpre 0 rx_preamp

* route to the two summers, previous decisions all high at the even summer and all low at the odd one
Cr_outp outp 0 {2f*cfactor}
Cr_outn outn 0 {2f*cfactor}
Vhigh dhigh 0 dc {vdd}
Vlow dlow 0 dc 0
Xeven outp outn evenp evenn dhigh dlow nbias vdd 0 summer_at_codes
Xodd outp outn oddp oddn dlow dhigh nbias vdd 0 summer_at_codes

.control
set failures = 0
op
let x = v(vddq)
set vq = $&x
let x = v(vdd)
set vh = $&x
let x = 0.75*$vq
set centre = $&x
* outer thresholds a main cursor from the centre, 0.66 of a level step as sampled at tt
let x = 0.66*$vq/6
set h0 = $&x

* each threshold: reference code, both summers' crossings, gains there, bandwidth
foreach side -1 1 0
  if $side < 0
    set name = low
  end
  if $side > 0
    set name = high
  end
  if $side = 0
    set name = mid
  end
  let target = $centre + $side*$h0
  let code = floor((target/$vq - 0.5703)*256/0.36 + 0.5)
  set code = $&code
  set vref_code_$name = $code
  alterparam vcode = $code
  reset
  let x = target - 0.06
  set sweepfrom = $&x
  let x = target + 0.06
  set sweepto = $&x
  dc vpad $sweepfrom $sweepto 0.25m
  let pre = v(outp) - v(outn)
  let even = v(evenp) - v(evenn)
  let odd = v(oddp) - v(oddn)
  let gpre = deriv(pre)
  let geven = deriv(even)
  let godd = deriv(odd)
  let xeven = -1
  let xodd = -1
  let gaineven = -1
  let gainodd = -1
  let preeven = -1
  let preodd = -1
  meas dc xeven when even=0
  meas dc xodd when odd=0
  meas dc gaineven find geven when even=0
  meas dc gainodd find godd when odd=0
  meas dc preeven find gpre when even=0
  meas dc preodd find gpre when odd=0
  if xeven < 0 | xodd < 0 | gaineven < 0 | gainodd < 0 | preeven < 0 | preodd < 0
    let failures = $failures + 1
    set failures = $&failures
  end
  let product = gaineven
  let gp = preeven
  if gainodd < gaineven
    let product = gainodd
    let gp = preodd
  end
  let gs = product/gp
  let xmid = (xeven + xodd)/2
  set gain_$name = $&gp
  set summer_$name = $&gs
  set product_$name = $&product
  set threshold_$name = $&xmid

  * small-signal bandwidth, pad at the threshold
  set padlevel = $&xmid
  alter vpad dc = $padlevel
  op
  let x = -i(vpre)
  set current_$name = $&x
  let x = (v(outp) + v(outn))/2
  set cm_$name = $&x
  ac dec 40 1e8 1e11
  let gain = mag((v(outp) - v(outn))/v(pad))
  let g3 = gain[0]/sqrt(2)
  let bw = -1
  meas ac bw when gain=g3 fall=1
  if bw < 0
    let failures = $failures + 1
    set failures = $&failures
  end
  set bw_$name = $&bw
end

* DFE referred to the pad at the middle threshold: h1 that weights 0, 1 and 31 cancel
foreach code 0 1 31
  alterparam weight = $code
  reset
  let x = $centre - 0.06
  set sweepfrom = $&x
  let x = $centre + 0.06
  set sweepto = $&x
  dc vpad $sweepfrom $sweepto 0.1m
  let even = v(evenp) - v(evenn)
  let odd = v(oddp) - v(oddn)
  let xeven = -1
  let xodd = -1
  meas dc xeven when even=0
  meas dc xodd when odd=0
  if xeven < 0 | xodd < 0
    let failures = $failures + 1
    set failures = $&failures
  end
  let x = (xeven - xodd)/3
  set h1_$code = $&x
end
let x = $h1_1 - $h1_0
set dfe_h1_step = $&x
let x = $h1_31 - $h1_0
set dfe_h1_range = $&x

* offset referred to the pad at the middle threshold: each device moved by 10 mV over the root of its fins
* The slicer's own 4.2 mV at its input is added through the preamp and summer gains.
alterparam trim = 0
alterparam weight = 21
reset
let x = $vq*0.75 - 0.08
set sweepfrom = $&x
let x = $vq*0.75 + 0.08
set sweepto = $&x
dc vpad $sweepfrom $sweepto 0.2m
let even = v(evenp) - v(evenn)
let base = -1
meas dc base when even=0
set base = $&base
let sum = 0
set sum = 0
alter @n.xpre.ninpad[delvtrand] = 0.00111803
dc vpad $sweepfrom $sweepto 0.2m
let even = v(evenp) - v(evenn)
let x = -1
meas dc x when even=0
if x < 0
  let failures = $failures + 1
  set failures = $&failures
end
let sum = $sum + (x - $base)^2
set sum = $&sum
alter @n.xpre.ninpad[delvtrand] = 0
alter @n.xpre.ninref[delvtrand] = 0.00111803
dc vpad $sweepfrom $sweepto 0.2m
let even = v(evenp) - v(evenn)
let x = -1
meas dc x when even=0
if x < 0
  let failures = $failures + 1
  set failures = $&failures
end
let sum = $sum + (x - $base)^2
set sum = $&sum
alter @n.xpre.ninref[delvtrand] = 0
alter @n.xpre.ntailpad[delvtrand] = 0.00258199
dc vpad $sweepfrom $sweepto 0.2m
let even = v(evenp) - v(evenn)
let x = -1
meas dc x when even=0
if x < 0
  let failures = $failures + 1
  set failures = $&failures
end
let sum = $sum + (x - $base)^2
set sum = $&sum
alter @n.xpre.ntailpad[delvtrand] = 0
alter @n.xpre.ntailref[delvtrand] = 0.00258199
dc vpad $sweepfrom $sweepto 0.2m
let even = v(evenp) - v(evenn)
let x = -1
meas dc x when even=0
if x < 0
  let failures = $failures + 1
  set failures = $&failures
end
let sum = $sum + (x - $base)^2
set sum = $&sum
alter @n.xpre.ntailref[delvtrand] = 0
alter @n.xeven.xsummer.ninp[delvtrand] = 0.0025
dc vpad $sweepfrom $sweepto 0.2m
let even = v(evenp) - v(evenn)
let x = -1
meas dc x when even=0
if x < 0
  let failures = $failures + 1
  set failures = $&failures
end
let sum = $sum + (x - $base)^2
set sum = $&sum
alter @n.xeven.xsummer.ninp[delvtrand] = 0
alter @n.xeven.xsummer.ninn[delvtrand] = 0.0025
dc vpad $sweepfrom $sweepto 0.2m
let even = v(evenp) - v(evenn)
let x = -1
meas dc x when even=0
if x < 0
  let failures = $failures + 1
  set failures = $&failures
end
let sum = $sum + (x - $base)^2
set sum = $&sum
alter @n.xeven.xsummer.ninn[delvtrand] = 0
alter @n.xeven.xsummer.ntailp[delvtrand] = 0.00333333
dc vpad $sweepfrom $sweepto 0.2m
let even = v(evenp) - v(evenn)
let x = -1
meas dc x when even=0
if x < 0
  let failures = $failures + 1
  set failures = $&failures
end
let sum = $sum + (x - $base)^2
set sum = $&sum
alter @n.xeven.xsummer.ntailp[delvtrand] = 0
alter @n.xeven.xsummer.ntailn[delvtrand] = 0.00333333
dc vpad $sweepfrom $sweepto 0.2m
let even = v(evenp) - v(evenn)
let x = -1
meas dc x when even=0
if x < 0
  let failures = $failures + 1
  set failures = $&failures
end
let sum = $sum + (x - $base)^2
set sum = $&sum
alter @n.xeven.xsummer.ntailn[delvtrand] = 0
alter @n.xeven.xsummer.nbleedp[delvtrand] = 0.00408248
dc vpad $sweepfrom $sweepto 0.2m
let even = v(evenp) - v(evenn)
let x = -1
meas dc x when even=0
if x < 0
  let failures = $failures + 1
  set failures = $&failures
end
let sum = $sum + (x - $base)^2
set sum = $&sum
alter @n.xeven.xsummer.nbleedp[delvtrand] = 0
alter @n.xeven.xsummer.nbleedn[delvtrand] = 0.00408248
dc vpad $sweepfrom $sweepto 0.2m
let even = v(evenp) - v(evenn)
let x = -1
meas dc x when even=0
if x < 0
  let failures = $failures + 1
  set failures = $&failures
end
let sum = $sum + (x - $base)^2
set sum = $&sum
alter @n.xeven.xsummer.nbleedn[delvtrand] = 0
alter @n.xeven.xsummer.ndfeinjp[delvtrand] = 0.00707107
dc vpad $sweepfrom $sweepto 0.2m
let even = v(evenp) - v(evenn)
let x = -1
meas dc x when even=0
if x < 0
  let failures = $failures + 1
  set failures = $&failures
end
let sum = $sum + (x - $base)^2
set sum = $&sum
alter @n.xeven.xsummer.ndfeinjp[delvtrand] = 0
alter @n.xeven.xsummer.ndfeinjn[delvtrand] = 0.00707107
dc vpad $sweepfrom $sweepto 0.2m
let even = v(evenp) - v(evenn)
let x = -1
meas dc x when even=0
if x < 0
  let failures = $failures + 1
  set failures = $&failures
end
let sum = $sum + (x - $base)^2
set sum = $&sum
alter @n.xeven.xsummer.ndfeinjn[delvtrand] = 0
alter @n.xeven.xsummer.ndfe0p[delvtrand] = 0.01
dc vpad $sweepfrom $sweepto 0.2m
let even = v(evenp) - v(evenn)
let x = -1
meas dc x when even=0
if x < 0
  let failures = $failures + 1
  set failures = $&failures
end
let sum = $sum + (x - $base)^2
set sum = $&sum
alter @n.xeven.xsummer.ndfe0p[delvtrand] = 0
alter @n.xeven.xsummer.ndfe0n[delvtrand] = 0.01
dc vpad $sweepfrom $sweepto 0.2m
let even = v(evenp) - v(evenn)
let x = -1
meas dc x when even=0
if x < 0
  let failures = $failures + 1
  set failures = $&failures
end
let sum = $sum + (x - $base)^2
set sum = $&sum
alter @n.xeven.xsummer.ndfe0n[delvtrand] = 0
alter @n.xeven.xsummer.ndfe1p[delvtrand] = 0.01
dc vpad $sweepfrom $sweepto 0.2m
let even = v(evenp) - v(evenn)
let x = -1
meas dc x when even=0
if x < 0
  let failures = $failures + 1
  set failures = $&failures
end
let sum = $sum + (x - $base)^2
set sum = $&sum
alter @n.xeven.xsummer.ndfe1p[delvtrand] = 0
alter @n.xeven.xsummer.ndfe1n[delvtrand] = 0.01
dc vpad $sweepfrom $sweepto 0.2m
let even = v(evenp) - v(evenn)
let x = -1
meas dc x when even=0
if x < 0
  let failures = $failures + 1
  set failures = $&failures
end
let sum = $sum + (x - $base)^2
set sum = $&sum
alter @n.xeven.xsummer.ndfe1n[delvtrand] = 0
alter @n.xeven.xsummer.ndfe2p[delvtrand] = 0.01
dc vpad $sweepfrom $sweepto 0.2m
let even = v(evenp) - v(evenn)
let x = -1
meas dc x when even=0
if x < 0
  let failures = $failures + 1
  set failures = $&failures
end
let sum = $sum + (x - $base)^2
set sum = $&sum
alter @n.xeven.xsummer.ndfe2p[delvtrand] = 0
alter @n.xeven.xsummer.ndfe2n[delvtrand] = 0.01
dc vpad $sweepfrom $sweepto 0.2m
let even = v(evenp) - v(evenn)
let x = -1
meas dc x when even=0
if x < 0
  let failures = $failures + 1
  set failures = $&failures
end
let sum = $sum + (x - $base)^2
set sum = $&sum
alter @n.xeven.xsummer.ndfe2n[delvtrand] = 0
let x = sqrt($sum + (0.0042/$product_mid)^2)
set offset_sigma = $&x

* trim range referred to the pad
foreach code 15 -15
  alterparam trim = $code
  reset
  dc vpad $sweepfrom $sweepto 0.2m
  let even = v(evenp) - v(evenn)
  let x = -1
  meas dc x when even=0
  if x < 0
    let failures = $failures + 1
    set failures = $&failures
  end
  let x = abs(x - $base)
  set trim_$code = $&x
end
let x = $trim_15
if $trim_-15 < x
  let x = $trim_-15
end
set trim_range = $&x
let x = $trim_range/$offset_sigma
set trim_sigma = $&x

* one-level step across the middle threshold
alterparam weight = 21
alterparam trim = 0
reset
tran 0.5p 1.6n
let vd = v(outp) - v(outn)
let vlo = vd[0]
let vhi = vd[length(vd) - 1]
let v10 = vlo + 0.1*(vhi - vlo)
let v90 = vlo + 0.9*(vhi - vlo)
let t10 = -1
let t90 = -1
meas tran t10 when vd=v10 rise=1
meas tran t90 when vd=v90 rise=1
if t10 < 0 | t90 < 0
  let failures = $failures + 1
  set failures = $&failures
end
let rise = t90 - t10
set rise_time_s = $&rise
let swing = vhi - vlo
set step_swing = $&swing
let kick = vecmax(abs(v(vref) - v(vref)[0]))
set vref_kick = $&kick

* levels against the middle reference
foreach level 0 1 2 3
  let vlevel = $vq*(0.5 + $level/6)
  set vlevel = $&vlevel
  alter vpad dc = $vlevel
  op
  let out = v(outp) - v(outn)
  set out_l$level = $&out
  let low = min(v(outp), v(outn))
  set low_l$level = $&low
end

* calibration short: the output must not follow the pad
alter vcal dc = $vh
alter vpad dc = 0.3
op
let out = v(outp) - v(outn)
set cal_out_low = $&out
alter vpad dc = $vq
op
let out = v(outp) - v(outn)
set cal_out_high = $&out

echo "gain_thr_low = $gain_low"
echo "gain_thr_mid = $gain_mid"
echo "gain_thr_high = $gain_high"
echo "summer_gain_thr_low = $summer_low"
echo "summer_gain_thr_mid = $summer_mid"
echo "summer_gain_thr_high = $summer_high"
echo "product_gain_thr_low = $product_low"
echo "product_gain_thr_mid = $product_mid"
echo "product_gain_thr_high = $product_high"
echo "preamp_bw_hz_low = $bw_low"
echo "preamp_bw_hz_mid = $bw_mid"
echo "preamp_bw_hz_high = $bw_high"
echo "threshold_low_v = $threshold_low"
echo "threshold_mid_v = $threshold_mid"
echo "threshold_high_v = $threshold_high"
echo "vref_code_low = $vref_code_low"
echo "vref_code_mid = $vref_code_mid"
echo "vref_code_high = $vref_code_high"
echo "out_cm_low_v = $cm_low"
echo "out_cm_mid_v = $cm_mid"
echo "out_cm_high_v = $cm_high"
echo "preamp_current_a = $current_mid"
echo "offset_sigma_pad_v = $offset_sigma"
echo "trim_range_pad_v = $trim_range"
echo "trim_range_sigma = $trim_sigma"
echo "dfe_h1_step_pad_v = $dfe_h1_step"
echo "dfe_h1_range_pad_v = $dfe_h1_range"
echo "rise_time_s = $rise_time_s"
echo "step_swing_v = $step_swing"
echo "vref_kick_v = $vref_kick"
echo "out_l0_v = $out_l0"
echo "out_l1_v = $out_l1"
echo "out_l2_v = $out_l2"
echo "out_l3_v = $out_l3"
echo "out_low_l0_v = $low_l0"
echo "out_low_l3_v = $low_l3"
echo "cal_out_low_v = $cal_out_low"
echo "cal_out_high_v = $cal_out_high"
echo "failures = $failures"
.endc
