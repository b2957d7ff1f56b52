ESCARP channel: one-UI pulse response, victim and aggressors
.include channel.sp

* one UI of 100 mV with 25 ps edges: 125 ps wide at half height
.param ui=125p edge=25p

* victim driven
Vv sv 0 pulse(0 0.1 0 {edge} {edge} {ui-edge} 1)
Rv sv vn 48
Xv vn vf v1n v1f v2n v2f 0 channel
Cvn vn 0 200f
Cvf vf 0 200f
Rvf vf 0 48
Cv1n v1n 0 200f
Rv1n v1n 0 48
Cv1f v1f 0 200f
Rv1f v1f 0 48
Cv2n v2n 0 200f
Rv2n v2n 0 48
Cv2f v2f 0 200f
Rv2f v2f 0 48

* aggressor 1 driven from the victim's driving end
Va sa 0 pulse(0 0.1 0 {edge} {edge} {ui-edge} 1)
Ra sa a1n 48
Xa an af a1n a1f a2n a2f 0 channel
Can an 0 200f
Ran an 0 48
Caf af 0 200f
Raf af 0 48
Ca1n a1n 0 200f
Ca1f a1f 0 200f
Ra1f a1f 0 48
Ca2n a2n 0 200f
Ra2n a2n 0 48
Ca2f a2f 0 200f
Ra2f a2f 0 48

* aggressor 2 driven, the mirror image
Vb sb 0 pulse(0 0.1 0 {edge} {edge} {ui-edge} 1)
Rb sb b2n 48
Xb bn bf b1n b1f b2n b2f 0 channel
Cbn bn 0 200f
Rbn bn 0 48
Cbf bf 0 200f
Rbf bf 0 48
Cb1n b1n 0 200f
Rb1n b1n 0 48
Cb1f b1f 0 200f
Rb1f b1f 0 48
Cb2n b2n 0 200f
Cb2f b2f 0 200f
Rb2f b2f 0 48

* aggressor 1 driven from the victim's receiving end
Vc sc 0 pulse(0 0.1 0 {edge} {edge} {ui-edge} 1)
Rc sc c1f 48
Xc cn cf c1n c1f c2n c2f 0 channel
Ccn cn 0 200f
Rcn cn 0 48
Ccf cf 0 200f
Rcf cf 0 48
Cc1n c1n 0 200f
Rc1n c1n 0 48
Cc1f c1f 0 200f
Cc2n c2n 0 200f
Rc2n c2n 0 48
Cc2f c2f 0 200f
Rc2f c2f 0 48

.control
tran 1p 4n 0 1p
linearize v(vf) v(af) v(bf) v(cf)
meas tran pulse_peak max v(vf)
* the peak is the first turn of the rising pulse past half height
meas tran pulse_half_time when v(vf)=$&pulse_peak/2 rise=1
let slope = deriv(v(vf))
meas tran pulse_peak_time when slope=0 fall=1 from=$&pulse_half_time
let later = pulse_peak_time + 125e-12
meas tran h1 find v(vf) at=$&later
let h1_ratio = h1/pulse_peak
print h1_ratio
let xtalk_peak = vecmax(abs(v(af)))
let xtalk2_peak = vecmax(abs(v(bf)))
let next_peak = vecmax(abs(v(cf)))
print xtalk_peak xtalk2_peak next_peak
set wr_singlescale
set wr_vecnames
wrdata channel_pulse.txt v(vf) v(af) v(bf) v(cf)
echo escarp deck done
.endc
.end
