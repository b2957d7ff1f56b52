rx_slicer bench: decision delay, latch delay, kickback and energy
.param vcm=0.45
* the slicer bank's wire loads: 2 for sign-off, 1 for the estimated view
.param wire_factor=2

* The TSPC nodes of rx_deser4 float at DC, so a 10 GOhm shunt on every node lets the operating point converge.
.option rshunt=1e10
.include ../circuits/rx_slicer.sp
.include ../circuits/rx_deser4.sp

* stand-in for four DFE pairs on q and qb
.subckt dfe_load q qb vdd vss
Vsum sum vss 0.5
Nd1p sum q t1 vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nd1n sum qb t1 vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nd2p sum q t2 vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nd2n sum qb t2 vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nd3p sum q t3 vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nd3n sum qb t3 vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nd4p sum q t4 vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nd4n sum qb t4 vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Rt1 t1 vss 3k
Rt2 t2 vss 3k
Rt3 t3 vss 3k
Rt4 t4 vss 3k
Cwq q vss {0.5f*cfactor*wire_factor}
Cwqb qb vss {0.5f*cfactor*wire_factor}
.ends

* supplies
Vvdd vdd 0 {vdd}
Vslice vdda 0 {vdd}
Vss vss 0 0

* clock, rising 50 % at 107.5 ps + k x 250 ps
Vclk clksrc 0 pulse(0 {vdd} 100p 15p 15p 110p 250p)
Rclk clksrc clk 50

* differential inputs, sign alternates each cycle and changes while clk is low
.param vod20=20m vod5=5m
Vpa pa 0 pwl(0 {vcm+vod20/2} 270p {vcm+vod20/2} 285p {vcm-vod20/2} 520p {vcm-vod20/2} 535p {vcm+vod20/2} 770p {vcm+vod20/2} 785p {vcm-vod20/2} 1020p {vcm-vod20/2} 1035p {vcm+vod20/2} 1270p {vcm+vod20/2} 1285p {vcm-vod20/2})
Vna na 0 pwl(0 {vcm-vod20/2} 270p {vcm-vod20/2} 285p {vcm+vod20/2} 520p {vcm+vod20/2} 535p {vcm-vod20/2} 770p {vcm-vod20/2} 785p {vcm+vod20/2} 1020p {vcm+vod20/2} 1035p {vcm-vod20/2} 1270p {vcm-vod20/2} 1285p {vcm+vod20/2})
Vpb pb 0 pwl(0 {vcm+vod5/2} 270p {vcm+vod5/2} 285p {vcm-vod5/2} 520p {vcm-vod5/2} 535p {vcm+vod5/2} 770p {vcm+vod5/2} 785p {vcm-vod5/2} 1020p {vcm-vod5/2} 1035p {vcm+vod5/2} 1270p {vcm+vod5/2} 1285p {vcm-vod5/2})
Vnb nb 0 pwl(0 {vcm-vod5/2} 270p {vcm-vod5/2} 285p {vcm+vod5/2} 520p {vcm+vod5/2} 535p {vcm-vod5/2} 770p {vcm-vod5/2} 785p {vcm+vod5/2} 1020p {vcm+vod5/2} 1035p {vcm-vod5/2} 1270p {vcm-vod5/2} 1285p {vcm+vod5/2})
Rpa pa inpa {100*rfactor}
Rna na inna {100*rfactor}
Rpb pb inpb {100*rfactor}
Rnb nb innb {100*rfactor}

* slicers at 20 mV and 5 mV with their loads
Xa inpa inna clk qa qba vdda vss rx_slicer wire_factor={wire_factor}
Xb inpb innb clk qb qbb vdd vss rx_slicer wire_factor={wire_factor}
Xla qa qba vdd vss dfe_load
Xlb qb qbb vdd vss dfe_load
Vclk1 clk1src 0 pulse(0 {vdd} 180p 15p 15p 485p 1000p)
Rclk1 clk1src clk1g 50
Xda qa clk clk1g da0 da1 da2 da3 vdd vss rx_deser4
Xdb qb clk clk1g db0 db1 db2 db3 vdd vss rx_deser4

.control
tran 0.2p 1600p
let half = v(vdd)[0]/2
* a measure that fails leaves these values, which fail every limit
let tc2 = 0
let tc3 = 0
let tq2 = 1
let tqb2 = 1
let ts2 = 1
let tq3 = 1
let tqb3 = 1
let tr3 = 1
let tq2s = 1
let tq3s = 1
* cycle 2 decides +, cycle 3 decides -; cycle 4 + again
meas tran tc2 when v(clk)=$&half rise=1 td=550p
meas tran tc3 when v(clk)=$&half rise=1 td=800p
meas tran tq2 when v(qa)=$&half rise=1 td=550p
meas tran tqb2 when v(qba)=$&half fall=1 td=550p
meas tran ts2 when v(xa.setb)=$&half fall=1 td=550p
meas tran tq3 when v(qa)=$&half fall=1 td=800p
meas tran tqb3 when v(qba)=$&half rise=1 td=800p
meas tran tr3 when v(xa.resetb)=$&half fall=1 td=800p
meas tran tq2s when v(qb)=$&half rise=1 td=550p
meas tran tq3s when v(qb)=$&half fall=1 td=800p
let rise20 = tq2 - tc2
let fall20 = tq3 - tc3
let slicer_delay_20mv = rise20
if fall20 gt rise20
  let slicer_delay_20mv = fall20
end
let rise5 = tq2s - tc2
let fall5 = tq3s - tc3
let slicer_delay_5mv = rise5
if fall5 gt rise5
  let slicer_delay_5mv = fall5
end
let decision2 = ts2 - tc2
let decision3 = tr3 - tc3
let decision_delay_20mv = decision2
if decision3 gt decision2
  let decision_delay_20mv = decision3
end
let late2 = tq2
if tqb2 gt tq2
  let late2 = tqb2
end
let late3 = tq3
if tqb3 gt tq3
  let late3 = tqb3
end
let latch2 = late2 - ts2
let latch3 = late3 - tr3
let latch_delay = latch2
if latch3 gt latch2
  let latch_delay = latch3
end
let loop2 = late2 - tc2
let loop3 = late3 - tc3
let slicer_loop_delay = loop2
if loop3 gt loop2
  let slicer_loop_delay = loop3
end
* kickback: differential error at the slicer pins over cycles 2 to 4
let kick = (v(inpa) - v(inna)) - (v(pa) - v(na))
let kmax = 1
let kmin = -1
meas tran kmax max kick from=550p to=1300p
meas tran kmin min kick from=550p to=1300p
let kickback_v = kmax
if -kmin gt kmax
  let kickback_v = -kmin
end
let kcm = (v(inpa) + v(inna) - v(pa) - v(na))/2
let kcmax = 1
let kcmin = -1
meas tran kcmax max kcm from=550p to=1300p
meas tran kcmin min kcm from=550p to=1300p
let kickback_cm_v = kcmax
if -kcmin gt kcmax
  let kickback_cm_v = -kcmin
end
* energy over four decisions from 557.5 ps
let islice = 1
meas tran islice integ i(Vslice) from=557.5p to=1557.5p
let slicer_energy = -islice*v(vdd)[0]/4
echo "slicer_delay_20mv = $&slicer_delay_20mv"
echo "slicer_delay_5mv = $&slicer_delay_5mv"
echo "decision_delay_20mv = $&decision_delay_20mv"
echo "latch_delay = $&latch_delay"
echo "slicer_loop_delay = $&slicer_loop_delay"
echo "kickback_v = $&kickback_v"
echo "kickback_cm_v = $&kickback_cm_v"
echo "slicer_energy = $&slicer_energy"
.endc
.end
