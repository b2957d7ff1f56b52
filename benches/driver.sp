driver bench: three predrivers and segments into the 48 ohm load
.include ../circuits/tx_predrv.sp
.include ../circuits/tx_driver.sp

* supplies
Vddq vddq 0 {vddq}
Vload vload 0 {vddq}
Vhigh high 0 {vdd}

* data: levels 0 1 2 3 2 1 0, then a full step up and down, 1 ns each
Vmsb msb_src 0 pwl(0 0 1.99n 0 2.01n {vdd} 4.99n {vdd} 5.01n 0 6.99n 0 7.01n {vdd} 7.99n {vdd} 8.01n 0)
Vlsb lsb_src 0 pwl(0 0 0.99n 0 1.01n {vdd} 1.99n {vdd} 2.01n 0 2.99n 0 3.01n {vdd} 3.99n {vdd} 4.01n 0 4.99n 0 5.01n {vdd} 5.99n {vdd} 6.01n 0 6.99n 0 7.01n {vdd} 7.99n {vdd} 8.01n 0)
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

* pad and DRAM load
Cpad pad 0 200f
Rload vload pad 48

* Start the operating point with gmin stepping: plain Newton on the OSDI devices
* can stop at a point that breaks KCL at a segment's inner node.
.option noopiter
.control
tran 0.5p 9n 0 1p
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
print level0 level1 level2 level3
print edge_rise edge_fall gate_edge
print supply_level0 supply_level1 supply_level2 supply_level3
print load_level0 load_level1 load_level2 load_level3
print energy_rise energy_fall
.endc
