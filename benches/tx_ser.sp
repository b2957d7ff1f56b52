tx_ser bench: clock buffers and both serialisers, 32 symbols
.include ../circuits/tx_clkbuf.sp
.include ../circuits/tx_ser4.sp
.include ../circuits/tx_predrv.sp
.include ../circuits/tx_driver.sp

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

* words, one per ck0 cycle, 50 ps after the source's ck0 edge: a filler word,
* then levels 0 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3
* then levels 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3 0, then a filler word
Vm0 m0_src 0 pwl(0 {vdd} 750p {vdd} 770p 0 1250p 0 1270p {vdd} 1750p {vdd} 1770p 0 2250p 0 2270p {vdd} 2750p {vdd} 2770p 0 3750p 0 3770p {vdd} 4750p {vdd} 4770p 0)
Rm0 m0_src m0 200
Vm1 m1_src 0 pwl(0 {vdd} 750p {vdd} 770p 0 1750p 0 1770p {vdd} 2750p {vdd} 2770p 0 3250p 0 3270p {vdd} 3750p {vdd} 3770p 0 4250p 0 4270p {vdd} 4750p {vdd} 4770p 0)
Rm1 m1_src m1 200
Vm2 m2_src 0 pwl(0 {vdd} 750p {vdd} 770p 0 1250p 0 1270p {vdd} 1750p {vdd} 1770p 0 2250p 0 2270p {vdd} 2750p {vdd} 2770p 0 3750p 0 3770p {vdd} 4750p {vdd} 4770p 0)
Rm2 m2_src m2 200
Vm3 m3_src 0 pwl(0 {vdd} 750p {vdd} 770p 0 1750p 0 1770p {vdd} 3250p {vdd} 3270p 0 3750p 0 3770p {vdd} 4250p {vdd} 4270p 0)
Rm3 m3_src m3 200
Vl0 l0_src 0 pwl(0 {vdd} 750p {vdd} 770p 0 1750p 0 1770p {vdd} 2250p {vdd} 2270p 0)
Rl0 l0_src l0 200
Vl1 l1_src 0 pwl(0 {vdd} 750p {vdd} 770p 0 2750p 0 2770p {vdd} 4750p {vdd} 4770p 0)
Rl1 l1_src l1 200
Vl2 l2_src 0 pwl(0 {vdd} 2750p {vdd} 2770p 0 3250p 0 3270p {vdd} 4750p {vdd} 4770p 0)
Rl2 l2_src l2 200
Vl3 l3_src 0 pwl(0 {vdd} 750p {vdd} 770p 0 1250p 0 1270p {vdd} 2750p {vdd} 2770p 0 3250p 0 3270p {vdd} 3750p {vdd} 3770p 0)
Rl3 l3_src l3 200

* transmitter clocking and serialisers
Xclk ck0_in ck90_in ck180_in ck270_in ck0 ck90 ck180 ck270 vdd 0 tx_clkbuf
Xser_msb m0 m1 m2 m3 ck0 ck90 ck180 ck270 q_msb vdd 0 tx_ser4
Xser_lsb l0 l1 l2 l3 ck0 ck90 ck180 ck270 q_lsb vdd 0 tx_ser4

* next stages: two predrivers and segments on the MSB stream, one on the LSB
Xpre_msb1 q_msb oe pu_n_msb1 pd_msb1 vddq 0 tx_predrv
Xpre_msb2 q_msb oe pu_n_msb2 pd_msb2 vddq 0 tx_predrv
Xpre_lsb q_lsb oe pu_n_lsb pd_lsb vddq 0 tx_predrv
Xseg_msb1 pu_n_msb1 pd_msb1 pad vddq 0 tx_driver
Xseg_msb2 pu_n_msb2 pd_msb2 pad vddq 0 tx_driver
Xseg_lsb pu_n_lsb pd_lsb pad vddq 0 tx_driver
Cpad pad 0 200f
Rload vload pad 48

.option noopiter
.control
* Start from zero node voltages: the operating point fails at ff with the dynamic latch nodes floating.
tran 1p 5.6n 0 1p uic

* Work on a 1 ps grid from here on, so slot centres can be read by index.
linearize
let finish = time[length(time) - 1]
let supply = v(vdd)
let vhalf = supply[0]/2
let low = 0.2*supply[0]
let upper = 0.8*supply[0]

* latency: word 2 opens with an MSB rise and closes its d0 slot with a fall
meas tran ck_launch when v(ck0_in)=vhalf rise=1 td=1.1n
let search = ck_launch + 300p
meas tran d0_start when v(q_msb)=vhalf rise=1 td=$&search
meas tran d0_end when v(q_msb)=vhalf fall=1 td=$&d0_start
let ser_latency = (d0_start + d0_end)/2 - ck_launch
let d0_appears = d0_start - ck_launch
let d0_width = d0_end - d0_start

* serialiser output edges into the predrivers
meas tran q_rise trig v(q_msb) val=$&low rise=1 td=$&search targ v(q_msb) val=$&upper rise=1 td=$&search
meas tran q_fall trig v(q_msb) val=$&upper fall=1 td=$&search targ v(q_msb) val=$&low fall=1 td=$&search
let q_edge = max(q_rise, q_fall)

* buffered clock edges
meas tran ck0_rise trig v(ck0) val=$&low rise=1 td=3n targ v(ck0) val=$&upper rise=1 td=3n
meas tran ck0_fall trig v(ck0) val=$&upper fall=1 td=3n targ v(ck0) val=$&low fall=1 td=3n
meas tran ck90_rise trig v(ck90) val=$&low rise=1 td=3n targ v(ck90) val=$&upper rise=1 td=3n
meas tran ck90_fall trig v(ck90) val=$&upper fall=1 td=3n targ v(ck90) val=$&low fall=1 td=3n
meas tran ck180_rise trig v(ck180) val=$&low rise=1 td=3n targ v(ck180) val=$&upper rise=1 td=3n
meas tran ck180_fall trig v(ck180) val=$&upper fall=1 td=3n targ v(ck180) val=$&low fall=1 td=3n
meas tran ck270_rise trig v(ck270) val=$&low rise=1 td=3n targ v(ck270) val=$&upper rise=1 td=3n
meas tran ck270_fall trig v(ck270) val=$&upper fall=1 td=3n targ v(ck270) val=$&low fall=1 td=3n
let clk_edge = max(max(max(ck0_rise, ck0_fall), max(ck90_rise, ck90_fall)), max(max(ck180_rise, ck180_fall), max(ck270_rise, ck270_fall)))

* phase spacing, rising and falling crossings
* After 3 ns the phases rise in the order 270, 0, 90, 180 and fall in the order 90, 180, 270, 0.
meas tran rise270 when v(ck270)=vhalf rise=1 td=3n
meas tran rise0 when v(ck0)=vhalf rise=1 td=3n
meas tran rise90 when v(ck90)=vhalf rise=1 td=3n
meas tran rise180 when v(ck180)=vhalf rise=1 td=3n
meas tran rise270_next when v(ck270)=vhalf rise=2 td=3n
meas tran fall90 when v(ck90)=vhalf fall=1 td=3n
meas tran fall180 when v(ck180)=vhalf fall=1 td=3n
meas tran fall270 when v(ck270)=vhalf fall=1 td=3n
meas tran fall0 when v(ck0)=vhalf fall=1 td=3n
meas tran fall90_next when v(ck90)=vhalf fall=2 td=3n
let rise_error = max(max(abs(rise0 - rise270 - 125p), abs(rise90 - rise0 - 125p)), max(abs(rise180 - rise90 - 125p), abs(rise270_next - rise180 - 125p)))
let fall_error = max(max(abs(fall180 - fall90 - 125p), abs(fall270 - fall180 - 125p)), max(abs(fall0 - fall270 - 125p), abs(fall90_next - fall0 - 125p)))
let phase_error = max(rise_error, fall_error)

* supply power over eight cycles
meas tran supply_current avg i(vdd) from=1.2n to=5.2n
let ser_power = -supply_current*supply[0]

* slot centres, 32 symbols a stream from word 1
compose expect_msb values 0 0 0 0 1 0 1 0 0 1 0 1 1 1 1 1 0 0 0 1 0 1 0 0 1 0 1 1 1 1 1 0
compose expect_lsb values 0 0 1 0 0 0 1 1 1 0 1 1 0 0 1 1 0 1 0 0 0 1 1 1 0 1 1 0 0 1 1 0
let word1 = ck_launch - 500p
let slot_margin_msb = 10
let slot_margin_lsb = 10
let k = 0
while k < 32
  let centre = word1 + ser_latency + 500p*floor(k/4) + 125p*(k - 4*floor(k/4))
  let index = floor(centre/1p + 0.5)
  let margin_msb = (v(q_msb)[index] - vhalf)*(2*expect_msb[k] - 1)
  let margin_lsb = (v(q_lsb)[index] - vhalf)*(2*expect_lsb[k] - 1)
  let slot_margin_msb = min(slot_margin_msb, margin_msb)
  let slot_margin_lsb = min(slot_margin_lsb, margin_lsb)
  let k = k + 1
end
let slot_margin = min(slot_margin_msb, slot_margin_lsb)

* a short run or an unread slot must not pass
if finish < 5.59n
  echo "tx_ser: transient ended early"
  let slot_margin = -1
end
if slot_margin > 5
  echo "tx_ser: no slot was read"
  let slot_margin = -1
end

echo "slot_margin = $&slot_margin"
echo "slot_margin_msb = $&slot_margin_msb"
echo "slot_margin_lsb = $&slot_margin_lsb"
echo "clk_edge = $&clk_edge"
echo "phase_error = $&phase_error"
echo "ser_latency = $&ser_latency"
echo "d0_appears = $&d0_appears"
echo "d0_width = $&d0_width"
echo "q_edge = $&q_edge"
echo "ser_power = $&ser_power"
.endc
