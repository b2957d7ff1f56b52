rx_slicer bench: decision delay, latch delay, kickback and energy
.param vcm=0.45
* the slicer bank's wire loads: 2 for sign-off, 1 for the estimated view
.param wire_factor=2

* The TSPC nodes of rx_deser4 float at DC, so a 10 GOhm shunt on every node lets the operating point converge.
.option rshunt=1e10
.include ../circuits/rx_slicer.sp
.include ../circuits/rx_deser4.sp
.include ../circuits/rx_strobe.sp
.include ../circuits/rx_clkdiv.sp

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

* The last tap of the strobe's delay line, copied from rx_strobe: the 2-fin inverter of tap 15 with
* the second leg of coarse cell 10, off as at every code below 10, and their wire loads. A copy and
* not a resistor for the tap's output impedance, so that the driver's input has an inverter's edge
* into the tap's own load.
.subckt strobe_tap in tap vdd vss
Ntap_p tap in vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Ntap_n tap in vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nswitch tap code plate vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Nhold plate code vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Ncap vdd plate vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Rcode code vss 5k
Ccode code vss 1f
Cw_tap tap vss {0.15f*cfactor}
Cw_plate plate vss {0.15f*cfactor}
.ends

* supplies
Vvdd vdd 0 {vdd}
Vslice vdda 0 {vdd}
Vss vss 0 0

* The even clock as the slice makes it: a 16 ps ramp at the delay line's last taps' speed into the
* copy of tap 15, rx_strobe's clock driver, and the even clock's loads in rx_slice: four slicers and
* four deserialisers (the two under test among them), the divider, held in reset, and the route.
* The clock rises through vdd/2 24 to 41 ps (ff to ss) after the ramp's middle at 80 ps + k x 250 ps.
Vtap tapsrc 0 pulse({vdd} 0 72p 16p 16p 109p 250p)
Rtap tapsrc tap14 50
Xtap tap14 tap15 vdd vss strobe_tap
Xdriver tap15 clk vdd vss rx_strobe_driver
Cr_clk clk vss {3f*cfactor*wire_factor}
Rrst vdd rst 5k
Xdiv clk rst clk1g_div vdd vss rx_clkdiv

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

* the clock's other two slicers, at 20 mV from the summers' common mode through their 6 kohm outputs,
* and their deserialisers
Vpc pc 0 {0.64*vdd+0.01}
Vnc nc 0 {0.64*vdd-0.01}
Rpc pc inpc {6k*rfactor}
Rnc nc innc {6k*rfactor}
Rpd pc inpd {6k*rfactor}
Rnd nc innd {6k*rfactor}
Xc inpc innc clk qc qbc vdd vss rx_slicer wire_factor={wire_factor}
Xd inpd innd clk qd qbd vdd vss rx_slicer wire_factor={wire_factor}
Cr_qc qc vss {1f*cfactor*wire_factor}
Cr_qbc qbc vss {1f*cfactor*wire_factor}
Cr_qd qd vss {1f*cfactor*wire_factor}
Cr_qbd qbd vss {1f*cfactor*wire_factor}
Xdc qc clk clk1g dc0 dc1 dc2 dc3 vdd vss rx_deser4
Xdd qd clk clk1g dd0 dd1 dd2 dd3 vdd vss rx_deser4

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
