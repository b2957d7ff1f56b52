tx_slice bench: transmitter into 48 ohm and 200 fF, 64 symbols
.include ../circuits/tx_clkbuf.sp
.include ../circuits/tx_ser4.sp
.include ../circuits/tx_predrv.sp
.include ../circuits/tx_driver.sp
.include ../circuits/tx_slice.sp

* supplies
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}
Vload vload 0 {vddq}
Roe vddq oe 1k

* quarter-rate phases, 20 ps edges behind 50 ohm
Vck0 ck0_src 0 pulse(0 {vdd} 200p 20p 20p 230p 500p)
Vck90 ck90_src 0 pulse(0 {vdd} 325p 20p 20p 230p 500p)
Vck180 ck180_src 0 pulse(0 {vdd} 450p 20p 20p 230p 500p)
Vck270 ck270_src 0 pulse(0 {vdd} 75p 20p 20p 230p 500p)
Rck0 ck0_src ck0_in 50
Rck90 ck90_src ck90_in 50
Rck180 ck180_src ck180_in 50
Rck270 ck270_src ck270_in 50

* segment streams, one word per ck0 cycle, 50 ps after the source's ck0 edge:
* a filler word of level 3, then the levels below (rotations of a de Bruijn
* sequence, so every level pair occurs), then a filler word of level 0
* 0 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3
* 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3 0
* 1 0 2 0 3 1 1 2 1 3 2 2 3 3 0 0
* 0 2 0 3 1 1 2 1 3 2 2 3 3 0 0 1
Vm0 m0_src 0 pwl(0 {vdd} 750p {vdd} 770p 0 1250p 0 1270p {vdd} 1750p {vdd} 1770p 0 2250p 0 2270p {vdd} 2750p {vdd} 2770p 0 3750p 0 3770p {vdd} 4750p {vdd} 4770p 0 5250p 0 5270p {vdd} 5750p {vdd} 5770p 0 6250p 0 6270p {vdd} 6750p {vdd} 6770p 0 7750p 0 7770p {vdd} 8750p {vdd} 8770p 0)
Rm0 m0_src m0 200
Vm1 m1_src 0 pwl(0 {vdd} 750p {vdd} 770p 0 1750p 0 1770p {vdd} 2750p {vdd} 2770p 0 3250p 0 3270p {vdd} 3750p {vdd} 3770p 0 4250p 0 4270p {vdd} 4750p {vdd} 4770p 0 5750p 0 5770p {vdd} 7250p {vdd} 7270p 0 7750p 0 7770p {vdd} 8250p {vdd} 8270p 0)
Rm1 m1_src m1 200
Vm2 m2_src 0 pwl(0 {vdd} 750p {vdd} 770p 0 1250p 0 1270p {vdd} 1750p {vdd} 1770p 0 2250p 0 2270p {vdd} 2750p {vdd} 2770p 0 3750p 0 3770p {vdd} 5250p {vdd} 5270p 0 5750p 0 5770p {vdd} 6250p {vdd} 6270p 0 7250p 0 7270p {vdd} 8250p {vdd} 8270p 0)
Rm2 m2_src m2 200
Vm3 m3_src 0 pwl(0 {vdd} 750p {vdd} 770p 0 1750p 0 1770p {vdd} 3250p {vdd} 3270p 0 3750p 0 3770p {vdd} 4250p {vdd} 4270p 0 5250p 0 5270p {vdd} 6250p {vdd} 6270p 0 6750p 0 6770p {vdd} 7250p {vdd} 7270p 0 7750p 0 7770p {vdd} 8250p {vdd} 8270p 0)
Rm3 m3_src m3 200
Vl0 l0_src 0 pwl(0 {vdd} 750p {vdd} 770p 0 1750p 0 1770p {vdd} 2250p {vdd} 2270p 0 4750p 0 4770p {vdd} 6750p {vdd} 6770p 0 7250p 0 7270p {vdd} 8750p {vdd} 8770p 0)
Rl0 l0_src l0 200
Vl1 l1_src 0 pwl(0 {vdd} 750p {vdd} 770p 0 2750p 0 2770p {vdd} 4750p {vdd} 4770p 0 5250p 0 5270p {vdd} 6750p {vdd} 6770p 0 7250p 0 7270p {vdd} 7750p {vdd} 7770p 0)
Rl1 l1_src l1 200
Vl2 l2_src 0 pwl(0 {vdd} 2750p {vdd} 2770p 0 3250p 0 3270p {vdd} 4750p {vdd} 4770p 0 5250p 0 5270p {vdd} 5750p {vdd} 5770p 0)
Rl2 l2_src l2 200
Vl3 l3_src 0 pwl(0 {vdd} 750p {vdd} 770p 0 1250p 0 1270p {vdd} 2750p {vdd} 2770p 0 3250p 0 3270p {vdd} 3750p {vdd} 3770p 0 6750p 0 6770p {vdd} 8750p {vdd} 8770p 0)
Rl3 l3_src l3 200

* transmitter, pad and DRAM load
Xtx ck0_in ck90_in ck180_in ck270_in m0 m1 m2 m3 l0 l1 l2 l3 oe pad vdd vddq 0 tx_slice
Cpad pad 0 200f
Rload vload pad 48

.option noopiter
.control
* Start from zero node voltages: the operating point fails at ff with the dynamic latch nodes floating.
tran 1p 9600p 0 1p uic

* Work on a 1 ps grid from here on, so slot centres can be read by index.
linearize
let finish = time[length(time) - 1]
let rail = v(vddq)
let core = v(vdd)
let vhalf = core[0]/2

* crossing for the latency, midway between the nominal levels 1 and 2 of vddq*(1/2 + L/6)
let crossing = 0.75*rail[0]

* latency to the pad, from the level 2 between two level 1 symbols in word 3
* Start the search 600 ps after its launch edge, inside its first slot and clear of word 2.
meas tran ck_launch when v(ck0_in)=vhalf rise=1 td=1.6n
let search = ck_launch + 600p
meas tran pad_start when v(pad)=crossing rise=1 td=$&search
meas tran pad_end when v(pad)=crossing fall=1 td=$&pad_start
let pad_latency = (pad_start + pad_end)/2 - ck_launch - 125p

* supply power over the 16 measured words
let from_time = ck_launch - 1n
let to_time = from_time + 8n
meas tran current_vdd avg i(vdd) from=$&from_time to=$&to_time
meas tran current_vddq avg i(vddq) from=$&from_time to=$&to_time
meas tran current_load avg i(vload) from=$&from_time to=$&to_time
let tx_power_vdd = -current_vdd*core[0]
let tx_power_vddq = -current_vddq*rail[0]
let tx_power_load = -current_load*rail[0]
let tx_energy_bit = (tx_power_vdd + tx_power_vddq + tx_power_load)/16e9

* settled levels: mean of each level over its slot centres
compose expect values 0 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3 0 0 0 2 0 3 1 1 2 1 3 2 2 3 3 0 0 1
let sample = vector(64)
let sum0 = 0
let sum1 = 0
let sum2 = 0
let sum3 = 0
let count0 = 0
let count1 = 0
let count2 = 0
let count3 = 0
let k = 0
while k < 64
  let centre = from_time + pad_latency + 500p*floor(k/4) + 125p*(k - 4*floor(k/4))
  let index = floor(centre/1p + 0.5)
  let sample[k] = v(pad)[index]
  if expect[k] = 0
    let sum0 = sum0 + sample[k]
    let count0 = count0 + 1
  end
  if expect[k] = 1
    let sum1 = sum1 + sample[k]
    let count1 = count1 + 1
  end
  if expect[k] = 2
    let sum2 = sum2 + sample[k]
    let count2 = count2 + 1
  end
  if expect[k] = 3
    let sum3 = sum3 + sample[k]
    let count3 = count3 + 1
  end
  let k = k + 1
end
let tx_level0 = sum0/count0
let tx_level1 = sum1/count1
let tx_level2 = sum2/count2
let tx_level3 = sum3/count3

* Thresholds sit midway between the measured levels, as the DRAM receiver trains them,
* so the margin shows the transmitter's own settling and not the load's level compression.
let threshold1 = (tx_level0 + tx_level1)/2
let threshold2 = (tx_level1 + tx_level2)/2
let threshold3 = (tx_level2 + tx_level3)/2
let tx_level_margin = 10
let k = 0
while k < 64
  let level = expect[k]
  let below = sample[k] - threshold1
  let above = threshold1 - sample[k]
  if level = 1
    let above = threshold2 - sample[k]
  end
  if level = 2
    let below = sample[k] - threshold2
    let above = threshold3 - sample[k]
  end
  if level = 3
    let below = sample[k] - threshold3
  end
  if level = 0
    let margin = above
  else
    if level = 3
      let margin = below
    else
      let margin = min(below, above)
    end
  end
  let tx_level_margin = min(tx_level_margin, margin)
  let k = k + 1
end

* a short run or an unread slot must not pass
if finish < 9590p
  echo "tx_slice: transient ended early"
  let tx_level_margin = -1
end
if tx_level_margin > 5
  echo "tx_slice: no slot was read"
  let tx_level_margin = -1
end

echo "tx_level_margin = $&tx_level_margin"
echo "tx_level0 = $&tx_level0"
echo "tx_level1 = $&tx_level1"
echo "tx_level2 = $&tx_level2"
echo "tx_level3 = $&tx_level3"
echo "pad_latency = $&pad_latency"
echo "tx_power_vdd = $&tx_power_vdd"
echo "tx_power_vddq = $&tx_power_vddq"
echo "tx_power_load = $&tx_power_load"
echo "tx_energy_bit = $&tx_energy_bit"
.endc
