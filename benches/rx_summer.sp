rx_summer bench: gain at the operating codes, DAC steps and ranges, output tau and DFE settling
.param thr=0 trim=0 weight=0 dzero=0 done=0 dtwo=0 cmshift=0 xop=0
* the slicer bank's wire loads: 2 for sign-off, 1 for the estimated view
.param wire_factor=2
.include ../circuits/rx_summer.sp
.include ../circuits/rx_slicer.sp

* The preamp output sits at 0.75 to 0.83 vdd over the corners, 0.8 vdd at tt.
.param vcm={0.79*vdd}

Vdd vdd 0 {vdd}

* bias line: 40 uA into a four-fin diode, as rx_bias gives it
Ibias vdd nbias {40u/rfactor}
Nbias nbias nbias 0 0 nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07

* differential input behind 2 x 50 ohm, a 10 mV step around the crossing in the transient
Vcm cm 0 dc {vcm+cmshift}
Vdiff diff 0 dc {xop} ac 1 pwl(0 {xop-5m} 100p {xop-5m} 115p {xop+5m})
Ep drivep cm diff 0 0.5
En driven cm diff 0 -0.5
Rsrcp drivep inp 50
Rsrcn driven inn 50

* one register output for each code bit, sign and magnitude
.subckt codebit q vss params: level=0
Vlevel source vss {level}
Rout source q 1k
.ends
.func bit(c, k) {floor(abs(c)/2**k) - 2*floor(abs(c)/2**(k+1))}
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

* previous decisions through 200 ohm; d0 toggles in the transient with 15 ps edges
Vd0 d0drive 0 dc {vdd*dzero} pwl(0 0 300p 0 315p {vdd} 700p {vdd} 715p 0)
Vd0b d0bdrive 0 dc {vdd*(1-dzero)} pwl(0 {vdd} 300p {vdd} 315p 0 700p 0 715p {vdd})
Rd0 d0drive d0 200
Rd0b d0bdrive d0b 200
Vd1 d1drive 0 dc {vdd*done}
Vd1b d1bdrive 0 dc {vdd*(1-done)}
Rd1 d1drive d1 200
Rd1b d1bdrive d1b 200
Vd2 d2drive 0 dc {vdd*dtwo}
Vd2b d2bdrive 0 dc {vdd*(1-dtwo)}
Rd2 d2drive d2 200
Rd2b d2bdrive d2b 200

Xsummer inp inn outp outn t0 t1 t2 t3 t4 t5 t6 t7 ts r0 r1 r2 r3 rs w0 w1 w2 w3 w4 d0 d0b d1 d1b d2 d2b nbias vdd 0 rx_summer wire_factor={wire_factor}

* real slicer as load, held in precharge
Vclk clk 0 0
Xslicer outp outn clk q qb vdd 0 rx_slicer wire_factor={wire_factor}

.control
set noaskquit
set failures = 0

* operating codes: threshold vernier and the DFE weight for h1 near 17 mV at the pad
* gain at each threshold, previous decisions all high and all low, input common mode as each preamp gives it
alterparam cmshift=0.01
alterparam thr=2
alterparam weight=21
alterparam dzero=1
alterparam done=1
alterparam dtwo=1
reset
dc vdiff -0.15 0.15 0.00015
let vo = v(outp) - v(outn)
let x_low_up = -1
meas dc x_low_up when vo=0
let slope = deriv(vo)
let g_low_up = -1
meas dc g_low_up find slope when vo=0
let cmo = (v(outp) + v(outn))/2
let cm_low_up = -1
meas dc cm_low_up find cmo when vo=0
set x_low_up = $&x_low_up
set g_low_up = $&g_low_up
set cm_low_up = $&cm_low_up
if x_low_up = -1 | g_low_up < 0
  let failures = $failures + 1
  set failures = $&failures
end

alterparam cmshift=0.01
alterparam thr=2
alterparam weight=21
alterparam dzero=0
alterparam done=0
alterparam dtwo=0
reset
dc vdiff -0.15 0.15 0.00015
let vo = v(outp) - v(outn)
let x_low_down = -1
meas dc x_low_down when vo=0
let slope = deriv(vo)
let g_low_down = -1
meas dc g_low_down find slope when vo=0
let cmo = (v(outp) + v(outn))/2
let cm_low_down = -1
meas dc cm_low_down find cmo when vo=0
set x_low_down = $&x_low_down
set g_low_down = $&g_low_down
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
alterparam cmshift=0
alterparam thr=2
alterparam weight=21
alterparam dzero=1
alterparam done=1
alterparam dtwo=1
reset
dc vdiff -0.15 0.15 0.00015
let vo = v(outp) - v(outn)
let x_mid_up = -1
meas dc x_mid_up when vo=0
let slope = deriv(vo)
let g_mid_up = -1
meas dc g_mid_up find slope when vo=0
let cmo = (v(outp) + v(outn))/2
let cm_mid_up = -1
meas dc cm_mid_up find cmo when vo=0
set x_mid_up = $&x_mid_up
set g_mid_up = $&g_mid_up
set cm_mid_up = $&cm_mid_up
if x_mid_up = -1 | g_mid_up < 0
  let failures = $failures + 1
  set failures = $&failures
end

alterparam cmshift=0
alterparam thr=2
alterparam weight=21
alterparam dzero=0
alterparam done=0
alterparam dtwo=0
reset
dc vdiff -0.15 0.15 0.00015
let vo = v(outp) - v(outn)
let x_mid_down = -1
meas dc x_mid_down when vo=0
let slope = deriv(vo)
let g_mid_down = -1
meas dc g_mid_down find slope when vo=0
let cmo = (v(outp) + v(outn))/2
let cm_mid_down = -1
meas dc cm_mid_down find cmo when vo=0
set x_mid_down = $&x_mid_down
set g_mid_down = $&g_mid_down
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
alterparam cmshift=-0.01
alterparam thr=2
alterparam weight=21
alterparam dzero=1
alterparam done=1
alterparam dtwo=1
reset
dc vdiff -0.15 0.15 0.00015
let vo = v(outp) - v(outn)
let x_high_up = -1
meas dc x_high_up when vo=0
let slope = deriv(vo)
let g_high_up = -1
meas dc g_high_up find slope when vo=0
let cmo = (v(outp) + v(outn))/2
let cm_high_up = -1
meas dc cm_high_up find cmo when vo=0
set x_high_up = $&x_high_up
set g_high_up = $&g_high_up
set cm_high_up = $&cm_high_up
if x_high_up = -1 | g_high_up < 0
  let failures = $failures + 1
  set failures = $&failures
end

alterparam cmshift=-0.01
alterparam thr=2
alterparam weight=21
alterparam dzero=0
alterparam done=0
alterparam dtwo=0
reset
dc vdiff -0.15 0.15 0.00015
let vo = v(outp) - v(outn)
let x_high_down = -1
meas dc x_high_down when vo=0
let slope = deriv(vo)
let g_high_down = -1
meas dc g_high_down find slope when vo=0
let cmo = (v(outp) + v(outn))/2
let cm_high_down = -1
meas dc cm_high_down find cmo when vo=0
set x_high_down = $&x_high_down
set g_high_down = $&g_high_down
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

* threshold DAC: step near zero, full scale and step there
alterparam cmshift=0
alterparam thr=0
alterparam weight=0
alterparam dzero=0
alterparam done=1
alterparam dtwo=0
reset
dc vdiff -0.4 0.4 0.0004
let vo = v(outp) - v(outn)
let x_zero = -1
meas dc x_zero when vo=0
let slope = deriv(vo)
let g_zero = -1
meas dc g_zero find slope when vo=0
let cmo = (v(outp) + v(outn))/2
let cm_zero = -1
meas dc cm_zero find cmo when vo=0
set x_zero = $&x_zero
set g_zero = $&g_zero
set cm_zero = $&cm_zero
if x_zero = -1 | g_zero < 0
  let failures = $failures + 1
  set failures = $&failures
end

alterparam thr=1
reset
dc vdiff -0.4 0.4 0.0004
let vo = v(outp) - v(outn)
let x_thr1 = -1
meas dc x_thr1 when vo=0
set x_thr1 = $&x_thr1
if x_thr1 = -1
  let failures = $failures + 1
  set failures = $&failures
end

alterparam thr=255
reset
dc vdiff -0.4 0.4 0.0004
let vo = v(outp) - v(outn)
let x_thr255 = -1
meas dc x_thr255 when vo=0
let slope = deriv(vo)
let g_thr255 = -1
meas dc g_thr255 find slope when vo=0
set x_thr255 = $&x_thr255
set g_thr255 = $&g_thr255
if x_thr255 = -1 | g_thr255 < 0
  let failures = $failures + 1
  set failures = $&failures
end

alterparam thr=254
reset
dc vdiff -0.4 0.4 0.0004
let vo = v(outp) - v(outn)
let x_thr254 = -1
meas dc x_thr254 when vo=0
set x_thr254 = $&x_thr254
if x_thr254 = -1
  let failures = $failures + 1
  set failures = $&failures
end

alterparam thr=-255
reset
dc vdiff -0.4 0.4 0.0004
let vo = v(outp) - v(outn)
let x_thrneg = -1
meas dc x_thrneg when vo=0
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
dc vdiff -0.2 0.2 0.0002
let vo = v(outp) - v(outn)
let x_trim1 = -1
meas dc x_trim1 when vo=0
set x_trim1 = $&x_trim1
if x_trim1 = -1
  let failures = $failures + 1
  set failures = $&failures
end

alterparam trim=15
reset
dc vdiff -0.2 0.2 0.0002
let vo = v(outp) - v(outn)
let x_trim15 = -1
meas dc x_trim15 when vo=0
set x_trim15 = $&x_trim15
if x_trim15 = -1
  let failures = $failures + 1
  set failures = $&failures
end

alterparam trim=-15
reset
dc vdiff -0.2 0.2 0.0002
let vo = v(outp) - v(outn)
let x_trimneg = -1
meas dc x_trimneg when vo=0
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
dc vdiff -0.2 0.2 0.0002
let vo = v(outp) - v(outn)
let x_w0lo = -1
meas dc x_w0lo when vo=0
set x_w0lo = $&x_w0lo
if x_w0lo = -1
  let failures = $failures + 1
  set failures = $&failures
end

alterparam dzero=1
reset
dc vdiff -0.2 0.2 0.0002
let vo = v(outp) - v(outn)
let x_w0hi = -1
meas dc x_w0hi when vo=0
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
dc vdiff -0.2 0.2 0.0002
let vo = v(outp) - v(outn)
let x_w1lo = -1
meas dc x_w1lo when vo=0
set x_w1lo = $&x_w1lo
if x_w1lo = -1
  let failures = $failures + 1
  set failures = $&failures
end

alterparam dzero=1
reset
dc vdiff -0.2 0.2 0.0002
let vo = v(outp) - v(outn)
let x_w1hi = -1
meas dc x_w1hi when vo=0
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
dc vdiff -0.2 0.2 0.0002
let vo = v(outp) - v(outn)
let x_w2lo = -1
meas dc x_w2lo when vo=0
set x_w2lo = $&x_w2lo
if x_w2lo = -1
  let failures = $failures + 1
  set failures = $&failures
end

alterparam dzero=1
reset
dc vdiff -0.2 0.2 0.0002
let vo = v(outp) - v(outn)
let x_w2hi = -1
meas dc x_w2hi when vo=0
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
dc vdiff -0.2 0.2 0.0002
let vo = v(outp) - v(outn)
let x_w3lo = -1
meas dc x_w3lo when vo=0
set x_w3lo = $&x_w3lo
if x_w3lo = -1
  let failures = $failures + 1
  set failures = $&failures
end

alterparam dzero=1
reset
dc vdiff -0.2 0.2 0.0002
let vo = v(outp) - v(outn)
let x_w3hi = -1
meas dc x_w3hi when vo=0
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
dc vdiff -0.2 0.2 0.0002
let vo = v(outp) - v(outn)
let x_w4lo = -1
meas dc x_w4lo when vo=0
set x_w4lo = $&x_w4lo
if x_w4lo = -1
  let failures = $failures + 1
  set failures = $&failures
end

alterparam dzero=1
reset
dc vdiff -0.2 0.2 0.0002
let vo = v(outp) - v(outn)
let x_w4hi = -1
meas dc x_w4hi when vo=0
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
dc vdiff -0.2 0.2 0.0002
let vo = v(outp) - v(outn)
let x_w31lo = -1
meas dc x_w31lo when vo=0
set x_w31lo = $&x_w31lo
if x_w31lo = -1
  let failures = $failures + 1
  set failures = $&failures
end

alterparam dzero=1
reset
dc vdiff -0.2 0.2 0.0002
let vo = v(outp) - v(outn)
let x_w31hi = -1
meas dc x_w31hi when vo=0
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

* small-signal step around the crossing with d0 low and d1, d2 high, then d0 rises
alterparam cmshift=0
alterparam thr=2
alterparam weight=21
alterparam dzero=0
alterparam done=1
alterparam dtwo=1
reset
dc vdiff -0.15 0.15 0.00015
let vo = v(outp) - v(outn)
let x_step = -1
meas dc x_step when vo=0
set x_step = $&x_step
if x_step = -1
  let failures = $failures + 1
  set failures = $&failures
end

alterparam xop = $x_step
reset
op
let supply = -i(vdd)
set supply_current = $&supply
ac dec 20 1e8 1e11
let gac = mag(v(outp) - v(outn))
let g3 = gac[0]/sqrt(2)
let bw = -1
meas ac bw when gac=g3 fall=1
if bw < 0
  let failures = $failures + 1
  set failures = $&failures
end
set summer_bw = $&bw
tran 0.25p 1000p
let vo = v(outp) - v(outn)
let vstart = 0
meas tran vstart find vo at=95p
let vfinal = 0
meas tran vfinal find vo at=290p
let verr1 = 0
meas tran verr1 find vo at=125p
let verr2 = 0
meas tran verr2 find vo at=140p
let vdfe0 = 0
meas tran vdfe0 find vo at=295p
let vdfe1 = 0
meas tran vdfe1 find vo at=690p
let tedge = -1
meas tran tedge when v(d0)=0.5*v(vdd) rise=1
let v90 = vdfe0 + 0.9*(vdfe1 - vdfe0)
let t90 = -1
meas tran t90 when vo=v90 cross=last from=300p to=695p
if tedge < 0 | t90 < 0 | vfinal = verr2 | vfinal = verr1
  let failures = $failures + 1
  set failures = $&failures
end
let tau = 15p/ln((vfinal - verr1)/(vfinal - verr2))
let settle = t90 - tedge
set summer_tau_s = $&tau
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
