DFE loop: clock edge to settled summer output
.param vcm=0.5
.include ../circuits/rx_summer.sp
.include ../circuits/rx_slicer.sp

Vdd vdd 0 {vdd}

* bias line: 40 uA into a four-fin diode
Ibias vdd nbias 40u
Nbias nbias nbias 0 0 nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07

* 4 GHz clock with 15 ps edges behind 50 ohm, rising at 100 ps + k 250 ps
Vclk clkdrive 0 pulse(0 {vdd} 100p 15p 15p 110p 250p)
Rclk clkdrive clk 50

* data into the first summer flips sign every clock period
Vcm cm 0 {vcm}
Vdiff vd 0 pulse(-30m 30m 0 20p 20p 230p 500p)
Ep drivep cm vd 0 0.5
En driven cm vd 0 -0.5
Rsrcp drivep inp 50
Rsrcn driven inn 50

* codes: zero threshold and trim, first summer no weight, second summer full weight
Vlow low 0 0
Vhigh high 0 {vdd}

* first summer and its slicer
Xsummera inp inn outpa outna low low low low low low low low low low low low low low low low low low low high low low high high low nbias vdd 0 rx_summer
Xslicera outpa outna clk q qb vdd 0 rx_slicer

* second summer, d0 from the slicer, d1 and d2 opposed, input at zero
Xsummerb cm cm outpb outnb low low low low low low low low low low low low low low high high high high high q qb high low low high nbias vdd 0 rx_summer

* second summer's own slicer as load, held in precharge
Xslicerb outpb outnb low qsb qbsb vdd 0 rx_slicer

.control
set noaskquit
tran 0.25p 1100p
let vo = v(outpb) - v(outnb)
let half = 0.5*v(vdd)
meas tran tedge1 when v(clk)=half rise=3
meas tran tedge2 when v(clk)=half rise=4
meas tran vbefore1 find vo at=595p
meas tran vafter1 find vo at=845p
meas tran vafter2 find vo at=1095p
let level1 = vbefore1 + 0.9*(vafter1 - vbefore1)
let level2 = vafter1 + 0.9*(vafter2 - vafter1)
meas tran tsettle1 when vo=level1 cross=last from=600p to=845p
meas tran tsettle2 when vo=level2 cross=last from=850p to=1095p
let loop1 = tsettle1 - tedge1
let loop2 = tsettle2 - tedge2
let dfe_loop_time = loop1
if loop2 > loop1
  let dfe_loop_time = loop2
end
let dfe_loop_step = abs(vafter1 - vbefore1)
echo "dfe_loop_rise = $&loop1"
echo "dfe_loop_fall = $&loop2"
echo "dfe_loop_step = $&dfe_loop_step"
echo "dfe_loop_time = $&dfe_loop_time"
wrdata dfe_loop.txt v(clk) v(q) v(qb) vo v(outpa,outna)
.endc
.end
