driver bench with the output disabled: pad held at vddq by the 48 ohm load
.include ../circuits/tx_predrv.sp
.include ../circuits/tx_driver.sp

* supplies
Vddq vddq 0 {vddq}
Vload vload 0 {vddq}

* data keep switching while disabled
Vmsb msb_src 0 pwl(0 0 0.99n 0 1.01n {vdd})
Vlsb lsb_src 0 pwl(0 {vdd} 0.99n {vdd} 1.01n 0)
Rmsb msb_src msb 200
Rlsb lsb_src lsb 200
Roe 0 oe 1k

* lane transmitter: one LSB and two MSB segments
Xpre_lsb lsb oe pu_n_lsb pd_lsb vddq 0 tx_predrv
Xpre_msb1 msb oe pu_n_msb1 pd_msb1 vddq 0 tx_predrv
Xpre_msb2 msb oe pu_n_msb2 pd_msb2 vddq 0 tx_predrv
Xseg_lsb pu_n_lsb pd_lsb drive vddq 0 tx_driver
Xseg_msb1 pu_n_msb1 pd_msb1 drive vddq 0 tx_driver
Xseg_msb2 pu_n_msb2 pd_msb2 drive vddq 0 tx_driver

* ammeter into the driver, pad and DRAM load
Vsense pad drive 0
Cpad pad 0 200f
Rload vload pad 48

* Start the operating point with gmin stepping: plain Newton on the OSDI devices
* can stop at a point that breaks KCL at a segment's inner node.
.option noopiter
.control
tran 0.5p 2n 0 1p
* driver current and pad, last 200 ps of each hold
meas tran current_first avg i(vsense) from=0.8n to=1n
meas tran current_second avg i(vsense) from=1.8n to=2n
meas tran pad_first avg v(pad) from=0.8n to=1n
meas tran pad_second avg v(pad) from=1.8n to=2n
let off_current = max(abs(current_first), abs(current_second))
let rail = v(vload)
let pad_drop = max(rail[0] - pad_first, rail[0] - pad_second)
print off_current pad_drop
.endc
