rx_summer bench: gain, bandwidth, DAC steps and ranges, DFE settling
.param vcm=0.5 thr=0 trim=0 weight=0 dzero=0 done=1 dtwo=0
.include ../circuits/rx_summer.sp

Vdd vdd 0 {vdd}

* bias line: 40 uA into a four-fin diode
Ibias vdd nbias 40u
Nbias nbias nbias 0 0 nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07

* differential input behind 2 x 50 ohm
Vcm cm 0 {vcm}
Vdiff vd 0 dc 0 pwl(0 -5m 100p -5m 115p 5m)
Ep drivep cm vd 0 0.5
En driven cm vd 0 -0.5
Rsrcp drivep inp 50
Rsrcn driven inn 50

* codes, sign-magnitude: negative code sets the sign bit
.func bit(c, k) {floor(abs(c)/2**k) - 2*floor(abs(c)/2**(k+1))}
Vt0 t0 0 {vdd*bit(thr,0)}
Vt1 t1 0 {vdd*bit(thr,1)}
Vt2 t2 0 {vdd*bit(thr,2)}
Vt3 t3 0 {vdd*bit(thr,3)}
Vt4 t4 0 {vdd*bit(thr,4)}
Vt5 t5 0 {vdd*bit(thr,5)}
Vt6 t6 0 {vdd*bit(thr,6)}
Vt7 t7 0 {vdd*bit(thr,7)}
Vts ts 0 {vdd*(thr<0)}
Vr0 r0 0 {vdd*bit(trim,0)}
Vr1 r1 0 {vdd*bit(trim,1)}
Vr2 r2 0 {vdd*bit(trim,2)}
Vr3 r3 0 {vdd*bit(trim,3)}
Vrs rs 0 {vdd*(trim<0)}
Vw0 w0 0 {vdd*bit(weight,0)}
Vw1 w1 0 {vdd*bit(weight,1)}
Vw2 w2 0 {vdd*bit(weight,2)}
Vw3 w3 0 {vdd*bit(weight,3)}
Vw4 w4 0 {vdd*bit(weight,4)}

* previous decisions: d0 toggles in the transient with 15 ps edges
Vd0 d0drive 0 dc {vdd*dzero} pwl(0 0 300p 0 315p {vdd} 700p {vdd} 715p 0)
Vd0b d0bdrive 0 dc {vdd*(1-dzero)} pwl(0 {vdd} 300p {vdd} 315p 0 700p 0 715p {vdd})
Rd0 d0drive d0 100
Rd0b d0bdrive d0b 100
Vd1 d1 0 {vdd*done}
Vd1b d1b 0 {vdd*(1-done)}
Vd2 d2 0 {vdd*dtwo}
Vd2b d2b 0 {vdd*(1-dtwo)}

Xsummer inp inn outp outn t0 t1 t2 t3 t4 t5 t6 t7 ts r0 r1 r2 r3 rs w0 w1 w2 w3 w4 d0 d0b d1 d1b d2 d2b nbias vdd 0 rx_summer

* real slicer as load, held in precharge
.include ../circuits/rx_slicer.sp
Vclk clk 0 0
Xslicer outp outn clk q qb vdd 0 rx_slicer

.control
set noaskquit

* zero threshold: gain, common mode, swing
dc vdiff -0.4 0.4 0.2m
let vo = v(outp) - v(outn)
let cmo = (v(outp) + v(outn))/2
let gain = deriv(vo)
meas dc x0 when vo=0
set x0 = "$&x0"
meas dc summer_gain find gain when vo=0
set summer_gain = "$&summer_gain"
meas dc out_common_mode find cmo when vo=0
set out_common_mode = "$&out_common_mode"
meas dc swing_high find vo at=0.39
set swing_high = "$&swing_high"
meas dc swing_low find vo at=-0.39
set swing_low = "$&swing_low"
let out_swing = ($swing_high - $swing_low)/2
set out_swing = "$&out_swing"
echo "summer_gain = $summer_gain"
echo "out_common_mode = $out_common_mode"
echo "out_swing = $out_swing"

* threshold LSB near zero
alterparam thr=1
reset
dc vdiff -0.4 0.4 0.2m
let vo = v(outp) - v(outn)
meas dc x1 when vo=0
set x1 = "$&x1"
let thr_step_zero = $x1 - $x0
set thr_step_zero = "$&thr_step_zero"
echo "thr_step_zero = $thr_step_zero"

* threshold near +150 mV: secant steps from the zero-code slope, held at full scale
let code = floor(0.15/$thr_step_zero + 0.5)
set code = "$&code"
set last = 0
set lastcode = 0
repeat 3
  alterparam thr=$code
  reset
  dc vdiff -0.4 0.4 0.2m
  let vo = v(outp) - v(outn)
  let cmo = (v(outp) + v(outn))/2
  let gain = deriv(vo)
  meas dc thr_outer when vo=0
  meas dc summer_gain_outer find gain when vo=0
  meas dc out_common_mode_outer find cmo when vo=0
  set thr_outer = "$&thr_outer"
  set summer_gain_outer = "$&summer_gain_outer"
  set out_common_mode_outer = "$&out_common_mode_outer"
  let span = $code - $lastcode
  if span = 0
    let span = 1
  end
  let slope = ($thr_outer - $last)/span
  if slope = 0
    let slope = 1
  end
  let next = floor($code + (0.15 - $thr_outer)/slope + 0.5)
  if next > 255
    let next = 255
  end
  set last = "$thr_outer"
  set lastcode = "$code"
  set code = "$&next"
end
echo "thr_outer_code = $lastcode"
echo "thr_outer = $thr_outer"
echo "summer_gain_outer = $summer_gain_outer"
echo "out_common_mode_outer = $out_common_mode_outer"

* threshold full scale, both signs, and LSB there
alterparam thr=255
reset
dc vdiff -0.4 0.4 0.2m
let vo = v(outp) - v(outn)
let cmo = (v(outp) + v(outn))/2
let gain = deriv(vo)
meas dc xfs when vo=0
set xfs = "$&xfs"
meas dc gain_fs find gain when vo=0
set gain_fs = "$&gain_fs"
meas dc out_common_mode_fs find cmo when vo=0
set out_common_mode_fs = "$&out_common_mode_fs"
alterparam thr=254
reset
dc vdiff -0.4 0.4 0.2m
let vo = v(outp) - v(outn)
meas dc xfs1 when vo=0
set xfs1 = "$&xfs1"
let thr_step_full = $xfs - $xfs1
set thr_step_full = "$&thr_step_full"
alterparam thr=-255
reset
dc vdiff -0.4 0.4 0.2m
let vo = v(outp) - v(outn)
meas dc xfsneg when vo=0
set xfsneg = "$&xfsneg"
let thr_full_scale = $xfs - $x0
set thr_full_scale = "$&thr_full_scale"
let thr_full_scale_neg = $xfsneg - $x0
set thr_full_scale_neg = "$&thr_full_scale_neg"
echo "thr_full_scale = $thr_full_scale"
echo "thr_full_scale_neg = $thr_full_scale_neg"
echo "thr_step_full = $thr_step_full"
echo "summer_gain_full = $gain_fs"
echo "out_common_mode_full = $out_common_mode_fs"

* trim
alterparam thr=0
alterparam trim=1
reset
dc vdiff -0.2 0.2 0.1m
let vo = v(outp) - v(outn)
meas dc xr1 when vo=0
set xr1 = "$&xr1"
alterparam trim=15
reset
dc vdiff -0.2 0.2 0.1m
let vo = v(outp) - v(outn)
meas dc xr15 when vo=0
set xr15 = "$&xr15"
alterparam trim=-15
reset
dc vdiff -0.2 0.2 0.1m
let vo = v(outp) - v(outn)
meas dc xrneg when vo=0
set xrneg = "$&xrneg"
let trim_step = $xr1 - $x0
set trim_step = "$&trim_step"
let trim_full_scale = $xr15 - $x0
set trim_full_scale = "$&trim_full_scale"
let trim_full_scale_neg = $xrneg - $x0
set trim_full_scale_neg = "$&trim_full_scale_neg"
echo "trim_step = $trim_step"
echo "trim_full_scale = $trim_full_scale"
echo "trim_full_scale_neg = $trim_full_scale_neg"

* DFE: one pair toggled, the other two opposed
alterparam trim=0
alterparam weight=1
alterparam dzero=0
reset
dc vdiff -0.2 0.2 0.1m
let vo = v(outp) - v(outn)
meas dc xw1lo when vo=0
set xw1lo = "$&xw1lo"
alterparam dzero=1
reset
dc vdiff -0.2 0.2 0.1m
let vo = v(outp) - v(outn)
meas dc xw1hi when vo=0
set xw1hi = "$&xw1hi"
alterparam weight=31
reset
dc vdiff -0.2 0.2 0.1m
let vo = v(outp) - v(outn)
meas dc xw31hi when vo=0
set xw31hi = "$&xw31hi"
alterparam dzero=0
reset
dc vdiff -0.2 0.2 0.1m
let vo = v(outp) - v(outn)
meas dc xw31lo when vo=0
set xw31lo = "$&xw31lo"
let dfe_step = ($xw1hi - $xw1lo)/2
set dfe_step = "$&dfe_step"
let dfe_full_scale = ($xw31hi - $xw31lo)/2
set dfe_full_scale = "$&dfe_full_scale"
let dfe_step_mean = $dfe_full_scale/31
set dfe_step_mean = "$&dfe_step_mean"
echo "dfe_step = $dfe_step"
echo "dfe_step_mean = $dfe_step_mean"
echo "dfe_full_scale = $dfe_full_scale"

* supply current at zero threshold, full weight
op
let supply_current = -i(vdd)
set supply_current = "$&supply_current"
echo "supply_current = $supply_current"

* small-signal step and DFE step, weight at full scale
tran 0.25p 1000p
let vo = v(outp) - v(outn)
meas tran vstart find vo at=95p
set vstart = "$&vstart"
meas tran vfinal find vo at=290p
set vfinal = "$&vfinal"
meas tran verr1 find vo at=125p
set verr1 = "$&verr1"
meas tran verr2 find vo at=140p
set verr2 = "$&verr2"
let summer_tau = 15p/ln(($vfinal - $verr1)/($vfinal - $verr2))
set summer_tau = "$&summer_tau"
echo "summer_tau = $summer_tau"
meas tran tedge when v(d0)=0.5*v(vdd) rise=1
set tedge = "$&tedge"
meas tran vdfe0 find vo at=295p
set vdfe0 = "$&vdfe0"
meas tran vdfe1 find vo at=690p
set vdfe1 = "$&vdfe1"
let v90 = $vdfe0 + 0.9*($vdfe1 - $vdfe0)
set v90 = "$&v90"
meas tran t90 when vo=v90 cross=last from=300p to=695p
set t90 = "$&t90"
let dfe_settle = $t90 - $tedge
set dfe_settle = "$&dfe_settle"
echo "dfe_settle = $dfe_settle"
.endc
.end
