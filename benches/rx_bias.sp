rx_bias bench: per-fin current and settling from enable
.include ../circuits/rx_bias.sp

Vdd vdd 0 dc {vdd}
Ven enin 0 pwl(0 0 5n 0 5.02n {vdd})
Ren enin en 100
Xbias en nbias vdd 0 rx_bias

* replica fin of a receiver tail, drain set to nbias after the operating point
Vfin fin 0 dc 0.4
Nfin fin nbias 0 0 nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08

.control
* settling from enable, 1 % band
tran 5p 40n
let final = v(nbias)[length(v(nbias))-1]
let band = 0.01*final
let err = abs(v(nbias) - final)
let idx = length(err) - 1
let tlast = 0
while idx > 0
  if err[idx] > band
    let tlast = time[idx]
    break
  end
  let idx = idx - 1
end
let settle = tlast - 5.01e-9
set settle_time = $&settle
set nbias_final = $&final
let enoff = v(nbias)[0]
set nbias_off = $&enoff
let ioff = -i(vdd)[0]
set bias_off_current = $&ioff

* per-fin current of a diode at nbias
let vsupply = v(vdd)[0]
set vsupply = $&vsupply
alter ven pwl = [ 0 $vsupply 1 $vsupply ]
op
let vb = v(nbias)
set nbias_volt = $&vb
alter vfin dc = $nbias_volt
op
let ifin = -i(vfin)
set fin_current = $&ifin
let ivdd = -i(vdd)
set bias_supply_current = $&ivdd

echo "settle_time = $settle_time"
echo "nbias_final = $nbias_final"
echo "nbias_off = $nbias_off"
echo "bias_off_current = $bias_off_current"
echo "nbias_volt = $nbias_volt"
echo "fin_current = $fin_current"
echo "bias_supply_current = $bias_supply_current"
.endc
