driver bench: three predrivers and segments into the 48 ohm load
.include ../circuits/tx_predrv.sp
.include ../circuits/tx_driver.sp

* supplies
Vddq vddq 0 {vddq}
Vload vload 0 {vddq}
Vhigh high 0 {vdd}

* data: levels 0 1 2 3 2 1 0, then a full step up and down, 1 ns each, then every
* level step once at 250 ps a level from 9.25 ns: 0 1 2 3 0 2 1 3 1 0 3 2 0
Vmsb msb_src 0 pwl(0 0 1.99n 0 2.01n {vdd} 4.99n {vdd} 5.01n 0 6.99n 0 7.01n {vdd} 7.99n {vdd} 8.01n 0
+ 9.49n 0 9.51n {vdd} 9.99n {vdd} 10.01n 0 10.24n 0 10.26n {vdd} 10.49n {vdd} 10.51n 0 10.74n 0 10.76n {vdd}
+ 10.99n {vdd} 11.01n 0 11.49n 0 11.51n {vdd} 11.99n {vdd} 12.01n 0)
Vlsb lsb_src 0 pwl(0 0 0.99n 0 1.01n {vdd} 1.99n {vdd} 2.01n 0 2.99n 0 3.01n {vdd} 3.99n {vdd} 4.01n 0 4.99n 0 5.01n {vdd} 5.99n {vdd} 6.01n 0 6.99n 0 7.01n {vdd} 7.99n {vdd} 8.01n 0
+ 9.24n 0 9.26n {vdd} 9.49n {vdd} 9.51n 0 9.74n 0 9.76n {vdd} 9.99n {vdd} 10.01n 0 10.49n 0 10.51n {vdd}
+ 11.24n {vdd} 11.26n 0 11.49n 0 11.51n {vdd} 11.74n {vdd} 11.76n 0)
Rmsb msb_src msb 200
Rlsb lsb_src lsb 200
Roe high oe 1k

* lane transmitter: one LSB and two MSB segments
Xpre_lsb lsb oe pu_n_lsb pd_lsb vddq 0 tx_predrv
Xpre_msb1 msb oe pu_n_msb1 pd_msb1 vddq 0 tx_predrv
Xpre_msb2 msb oe pu_n_msb2 pd_msb2 vddq 0 tx_predrv
Xseg_lsb pu_n_lsb pd_lsb pad vddq 0 tx_driver
Xseg_msb1 pu_n_msb1 pd_msb1 pad vddq 0 tx_driver
Xseg_msb2 pu_n_msb2 pd_msb2 pad vddq 0 tx_driver

* matched stream load, as in tx_slice
Nlsb_load_p lsb_load lsb vddq vddq pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nlsb_load_n lsb_load lsb 0 0 nmos_lvt l=20n nfin=3 asej=2.19e-15 adej=2.19e-15 psej=1.62e-07 pdej=1.62e-07
Cw_lsb_load lsb_load 0 {0.15f*cfactor}

* pad and DRAM load
Cpad pad 0 200f
Rload vload pad 48

* Start the operating point with gmin stepping: plain Newton on the OSDI devices
* can stop at a point that breaks KCL at a segment's inner node.
.option noopiter
.control
tran 0.5p 12.3n 0 1p
* settled levels, last 200 ps of each hold
meas tran pad_hold0 avg v(pad) from=0.8n to=1n
meas tran pad_hold1 avg v(pad) from=1.8n to=2n
meas tran pad_hold2 avg v(pad) from=2.8n to=3n
meas tran pad_hold3 avg v(pad) from=3.8n to=4n
meas tran pad_return2 avg v(pad) from=4.8n to=5n
meas tran pad_return1 avg v(pad) from=5.8n to=6n
meas tran pad_return0 avg v(pad) from=6.8n to=7n
let level0 = pad_hold0
let level1 = pad_hold1
let level2 = pad_hold2
let level3 = pad_hold3
* driver supply current at each level
meas tran driver_hold0 avg i(vddq) from=0.8n to=1n
meas tran driver_hold1 avg i(vddq) from=1.8n to=2n
meas tran driver_hold2 avg i(vddq) from=2.8n to=3n
meas tran driver_hold3 avg i(vddq) from=3.8n to=4n
meas tran load_hold0 avg i(vload) from=0.8n to=1n
meas tran load_hold1 avg i(vload) from=1.8n to=2n
meas tran load_hold2 avg i(vload) from=2.8n to=3n
meas tran load_hold3 avg i(vload) from=3.8n to=4n
let supply_level0 = -driver_hold0
let supply_level1 = -driver_hold1
let supply_level2 = -driver_hold2
let supply_level3 = -driver_hold3
let load_level0 = -load_hold0
let load_level1 = -load_hold1
let load_level2 = -load_hold2
let load_level3 = -load_hold3
* pad edges on the full step
let span = level3 - level0
let low = level0 + 0.2*span
let upper = level0 + 0.8*span
meas tran rise_time trig v(pad) val=$&low rise=1 td=6.9n targ v(pad) val=$&upper rise=1 td=6.9n
meas tran fall_time trig v(pad) val=$&upper fall=1 td=7.9n targ v(pad) val=$&low fall=1 td=7.9n
* gate edges on the full step
let rail = v(vddq)
let glow = 0.2*rail[0]
let gupper = 0.8*rail[0]
meas tran pu_fall_lsb trig v(pu_n_lsb) val=$&gupper fall=1 td=6.9n targ v(pu_n_lsb) val=$&glow fall=1 td=6.9n
meas tran pu_rise_lsb trig v(pu_n_lsb) val=$&glow rise=1 td=7.9n targ v(pu_n_lsb) val=$&gupper rise=1 td=7.9n
meas tran pd_fall_lsb trig v(pd_lsb) val=$&gupper fall=1 td=6.9n targ v(pd_lsb) val=$&glow fall=1 td=6.9n
meas tran pd_rise_lsb trig v(pd_lsb) val=$&glow rise=1 td=7.9n targ v(pd_lsb) val=$&gupper rise=1 td=7.9n
meas tran pu_fall_msb trig v(pu_n_msb1) val=$&gupper fall=1 td=6.9n targ v(pu_n_msb1) val=$&glow fall=1 td=6.9n
meas tran pu_rise_msb trig v(pu_n_msb1) val=$&glow rise=1 td=7.9n targ v(pu_n_msb1) val=$&gupper rise=1 td=7.9n
meas tran pd_fall_msb trig v(pd_msb1) val=$&gupper fall=1 td=6.9n targ v(pd_msb1) val=$&glow fall=1 td=6.9n
meas tran pd_rise_msb trig v(pd_msb1) val=$&glow rise=1 td=7.9n targ v(pd_msb1) val=$&gupper rise=1 td=7.9n
let edge_rise = rise_time
let edge_fall = fall_time
let gate_edge = max(max(max(pu_fall_lsb, pu_rise_lsb), max(pd_fall_lsb, pd_rise_lsb)), max(max(pu_fall_msb, pu_rise_msb), max(pd_fall_msb, pd_rise_msb)))
* energy from the driver supply over each full-swing transition
meas tran charge_rise integ i(vddq) from=6.95n to=7.3n
meas tran charge_fall integ i(vddq) from=7.95n to=8.3n
let energy_rise = -charge_rise*rail[0]
let energy_fall = -charge_fall*rail[0]
* edge timing of every level step: the time of an ideal step with the same area,
* 250 ps windows from 50 ps before each data edge
let span_window = 250p
let area1 = -1
let area2 = -1
let area3 = -1
let area4 = -1
let area5 = -1
let area6 = -1
let area7 = -1
let area8 = -1
let area9 = -1
let area10 = -1
let area11 = -1
let area12 = -1
meas tran area1 integ v(pad) from=9.2n to=9.45n
meas tran area2 integ v(pad) from=9.45n to=9.7n
meas tran area3 integ v(pad) from=9.7n to=9.95n
meas tran area4 integ v(pad) from=9.95n to=10.2n
meas tran area5 integ v(pad) from=10.2n to=10.45n
meas tran area6 integ v(pad) from=10.45n to=10.7n
meas tran area7 integ v(pad) from=10.7n to=10.95n
meas tran area8 integ v(pad) from=10.95n to=11.2n
meas tran area9 integ v(pad) from=11.2n to=11.45n
meas tran area10 integ v(pad) from=11.45n to=11.7n
meas tran area11 integ v(pad) from=11.7n to=11.95n
meas tran area12 integ v(pad) from=11.95n to=12.2n
let edge_failures = (area1 lt 0) + (area2 lt 0) + (area3 lt 0) + (area4 lt 0) + (area5 lt 0) + (area6 lt 0) + (area7 lt 0) + (area8 lt 0) + (area9 lt 0) + (area10 lt 0) + (area11 lt 0) + (area12 lt 0)
let step01 = span_window - (area1 - level0*span_window)/(level1 - level0)
let step12 = span_window - (area2 - level1*span_window)/(level2 - level1)
let step23 = span_window - (area3 - level2*span_window)/(level3 - level2)
let step30 = span_window - (area4 - level3*span_window)/(level0 - level3)
let step02 = span_window - (area5 - level0*span_window)/(level2 - level0)
let step21 = span_window - (area6 - level2*span_window)/(level1 - level2)
let step13 = span_window - (area7 - level1*span_window)/(level3 - level1)
let step31 = span_window - (area8 - level3*span_window)/(level1 - level3)
let step10 = span_window - (area9 - level1*span_window)/(level0 - level1)
let step03 = span_window - (area10 - level0*span_window)/(level3 - level0)
let step32 = span_window - (area11 - level3*span_window)/(level2 - level3)
let step20 = span_window - (area12 - level2*span_window)/(level0 - level2)
let latest = max(max(max(max(step01, step12), max(step23, step30)), max(max(step02, step21), max(step13, step31))), max(max(step10, step03), max(step32, step20)))
let earliest = min(min(min(min(step01, step12), min(step23, step30)), min(min(step02, step21), min(step13, step31))), min(min(step10, step03), min(step32, step20)))
let edge_spread_ps = 1e12*(latest - earliest)
print level0 level1 level2 level3
print edge_rise edge_fall gate_edge
print supply_level0 supply_level1 supply_level2 supply_level3
print load_level0 load_level1 load_level2 load_level3
print energy_rise energy_fall
print edge_spread_ps edge_failures
.endc
