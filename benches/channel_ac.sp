ESCARP channel: insertion loss, impedance, delay and coupling
.include channel.sp

* victim between 48 ohm ports, aggressors terminated at both ends
Vin src 0 dc 0 ac 1
Rin src near 48
Xch near far an1 af1 an2 af2 0 channel
Rout far 0 48
Ra1n an1 0 48
Ra1f af1 0 48
Ra2n an2 0 48
Ra2f af2 0 48

* the same with 200 fF pads at every end, for the S21 of the pad-to-pad path
Vpad psrc 0 dc 0 ac 1
Rpad psrc pnear 48
Cpn pnear 0 200f
Xpad pnear pfar pan1 paf1 pan2 paf2 0 channel
Cpf pfar 0 200f
Rpf pfar 0 48
Cpa1n pan1 0 200f
Rpa1n pan1 0 48
Cpa1f paf1 0 200f
Rpa1f paf1 0 48
Cpa2n pan2 0 200f
Rpa2n pan2 0 48
Cpa2f paf2 0 200f
Rpa2f paf2 0 48

* one uncoupled line, far end open and shorted, for its image impedance
Vopen open 0 dc 0 ac 1
Xopen open openfar 0 line
Vshort short 0 dc 0 ac 1
Xshort short 0 0 line

.control
ac lin 2000 10meg 20g
let s21 = 2*v(far)
let loss = -db(s21)
meas ac loss_4g_db find loss at=4e9
meas ac loss_8g_db find loss at=8e9
let next1 = db(2*v(an1))
let fext1 = db(2*v(af1))
let next2 = db(2*v(an2))
let fext2 = db(2*v(af2))
meas ac next_4g_db find next1 at=4e9
meas ac fext_4g_db find fext1 at=4e9
meas ac next2_4g_db find next2 at=4e9
meas ac fext2_4g_db find fext2 at=4e9
* image impedance sqrt(Zopen*Zshort) of the line
let zopen = -v(open)/i(vopen)
let zshort = -v(short)/i(vshort)
let zimage = mag(sqrt(zopen*zshort))
meas ac z0_ohm find zimage at=1e9
* group delay from the continuous phase
let delay = -deriv(cph(s21))/(2*pi)
meas ac delay_s find delay at=1e9
meas ac delay_4g_s find delay at=4e9
let pads = -db(2*v(pfar))
meas ac pad_loss_4g_db find pads at=4e9
wrdata channel_ac.txt v(pfar) v(psrc)
echo escarp deck done
.endc
.end
