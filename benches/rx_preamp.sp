rx_preamp bench: gain, bandwidth, step response and level transfer into eight summers
.include ../circuits/rx_bias.sp
.include ../circuits/rx_preamp.sp
.include ../circuits/rx_summer.sp
.include ../circuits/rx_vref.sp

* summer with static codes and a slicer input pair as its load
.subckt summer_load inp inn nbias vdd vss
Xsummer inp inn outp outn vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss vdd vss vdd nbias vdd vss rx_summer
Nloadp vss outp vss vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nloadn vss outn vss vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
.ends

Vdd vdd 0 dc {vdd}
Vq vddq 0 dc {vddq}
Vcal cal 0 dc 0
Xbias vdd nbias vdd 0 rx_bias

* reference at code 128, the centre of levels 1 and 2
Xref 0 0 0 0 0 0 0 vdd vref vddq 0 rx_vref

* pad driven through 48 ohm, one level step of vddq/6 around the reference
.param vstep={vddq/6}
Vpad padsrc 0 dc {0.75*vddq} ac 1 pwl(0 {0.75*vddq-vstep/2} 1n {0.75*vddq-vstep/2} 1.025n {0.75*vddq+vstep/2})
Rpad padsrc pad 48

Vpre vddpre 0 dc {vdd}
Xpre pad vref cal outp outn nbias vddpre 0 rx_preamp
Iout 0 outp dc 0 ac 0
Xs1 outp outn nbias vdd 0 summer_load
Xs2 outp outn nbias vdd 0 summer_load
Xs3 outp outn nbias vdd 0 summer_load
Xs4 outp outn nbias vdd 0 summer_load
Xs5 outp outn nbias vdd 0 summer_load
Xs6 outp outn nbias vdd 0 summer_load
Xs7 outp outn nbias vdd 0 summer_load
Xs8 outp outn nbias vdd 0 summer_load

.control
* operating point at the reference
op
let cm = (v(outp)+v(outn))/2
set out_cm = $&cm
let ipre = -i(vpre)
set preamp_current = $&ipre

* small-signal gain and bandwidth from the pad node
ac dec 40 1e8 1e11
let gain = mag((v(outp)-v(outn))/v(pad))
let g0 = gain[0]
set preamp_gain = $&g0
let g3 = g0/sqrt(2)
meas ac bw when gain=g3 fall=1
set preamp_bw_hz = $&bw

* output resistance of one side, with the summers attached
alter vpad ac = 0
alter iout ac = 1
ac lin 1 1e8 1e8
let zout = mag(v(outp))
set out_ohm = $&zout
alter iout ac = 0
alter vpad ac = 1

* one-level step through 48 ohm
tran 0.5p 1.6n
let vd = v(outp)-v(outn)
let vlo = vd[0]
let vhi = vd[length(vd)-1]
let v10 = vlo + 0.1*(vhi-vlo)
let v90 = vlo + 0.9*(vhi-vlo)
meas tran t10 when vd=v10 rise=1
meas tran t90 when vd=v90 rise=1
let rise = t90 - t10
set preamp_rise_time = $&rise
let swing = vhi - vlo
set step_swing = $&swing
let kick = vecmax(abs(v(vref) - v(vref)[0]))
set vref_kick = $&kick
let vq = v(vddq)[0]
set vq = $&vq

* levels against the reference
foreach level 0 1 2 3
  let vlevel = $vq*(0.5 + $level/6)
  set vlevel = $&vlevel
  alter vpad dc = $vlevel
  op
  let out = v(outp)-v(outn)
  set out_l$level = $&out
  let cm = (v(outp)+v(outn))/2
  set cm_l$level = $&cm
  let low = min(v(outp), v(outn))
  set low_l$level = $&low
end

* incremental gain at the three thresholds
foreach threshold 0.5 1.5 2.5
  let vt = $vq*(0.5 + $threshold/6)
  let vtlo = vt - 0.01
  let vthi = vt + 0.01
  set vtlo = $&vtlo
  set vthi = $&vthi
  alter vpad dc = $vtlo
  op
  let outlo = v(outp)-v(outn)
  set outlo = $&outlo
  alter vpad dc = $vthi
  op
  let g = (v(outp)-v(outn) - $outlo)/0.02
  set gain_t$threshold = $&g
end

* swing limits, pad well below level 0
alter vpad dc = 0.15
op
let out = v(outp)-v(outn)
set out_floor = $&out

* calibration short: output must not follow the pad
alter vcal dc = $vq
alter vpad dc = 0.3
op
let out = v(outp)-v(outn)
set cal_out_low = $&out
alter vpad dc = $vq
op
let out = v(outp)-v(outn)
set cal_out_high = $&out

echo "preamp_gain = $preamp_gain"
echo "preamp_bw_hz = $preamp_bw_hz"
echo "preamp_rise_time = $preamp_rise_time"
echo "step_swing = $step_swing"
echo "vref_kick = $vref_kick"
echo "out_cm = $out_cm"
echo "out_ohm = $out_ohm"
echo "preamp_current = $preamp_current"
echo "out_l0 = $out_l0"
echo "out_l1 = $out_l1"
echo "out_l2 = $out_l2"
echo "out_l3 = $out_l3"
echo "gain_thr_low = $gain_t0.5"
echo "gain_thr_mid = $gain_t1.5"
echo "gain_thr_high = $gain_t2.5"
echo "cm_l0 = $cm_l0"
echo "cm_l3 = $cm_l3"
echo "out_low_l0 = $low_l0"
echo "out_low_l3 = $low_l3"
echo "out_floor = $out_floor"
echo "cal_out_low = $cal_out_low"
echo "cal_out_high = $cal_out_high"
.endc
