tx_ser bench: both serialisers inside the transmitter, all 16 words on each stream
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

* quarter-rate phases, 25 ps edges behind 50 ohm
Vck0 ck0_src 0 pulse(0 {vdd} 200p 25p 25p 225p 500p)
Vck90 ck90_src 0 pulse(0 {vdd} 325p 25p 25p 225p 500p)
Vck180 ck180_src 0 pulse(0 {vdd} 450p 25p 25p 225p 500p)
Vck270 ck270_src 0 pulse(0 {vdd} 75p 25p 25p 225p 500p)
Rck0 ck0_src ck0_in 50
Rck90 ck90_src ck90_in 50
Rck180 ck180_src ck180_in 50
Rck270 ck270_src ck270_in 50

* Words change 62.5 ps after each source ck0 edge, bit k of the word on input k. Each stream
* runs through all 16 words in an order where every word follows a different one and every
* bit changes and holds in both directions, between a copy of its last word and of its first.
* msb words 8 1 9 13 7 4 15 14 0 5 2 3 12 11 6 10
* lsb words 10 9 4 1 3 15 8 14 0 11 12 5 6 7 13 2
Vm0 m0_src 0 pwl(0 0 1262.5p 0 1287.5p {vdd} 3262.5p {vdd} 3287.5p 0 3762.5p 0 3787.5p {vdd} 4262.5p {vdd} 4287.5p 0 5262.5p 0 5287.5p {vdd} 5762.5p {vdd} 5787.5p 0 6262.5p 0 6287.5p {vdd} 6762.5p {vdd} 6787.5p 0 7262.5p 0 7287.5p {vdd} 7762.5p {vdd} 7787.5p 0)
Rm0 m0_src m0 200
Vm1 m1_src 0 pwl(0 {vdd} 762.5p {vdd} 787.5p 0 2762.5p 0 2787.5p {vdd} 3262.5p {vdd} 3287.5p 0 3762.5p 0 3787.5p {vdd} 4762.5p {vdd} 4787.5p 0 5762.5p 0 5787.5p {vdd} 6762.5p {vdd} 6787.5p 0 7262.5p 0 7287.5p {vdd} 8762.5p {vdd} 8787.5p 0)
Rm1 m1_src m1 200
Vm2 m2_src 0 pwl(0 0 2262.5p 0 2287.5p {vdd} 4762.5p {vdd} 4787.5p 0 5262.5p 0 5287.5p {vdd} 5762.5p {vdd} 5787.5p 0 6762.5p 0 6787.5p {vdd} 7262.5p {vdd} 7287.5p 0 7762.5p 0 7787.5p {vdd} 8262.5p {vdd} 8287.5p 0)
Rm2 m2_src m2 200
Vm3 m3_src 0 pwl(0 {vdd} 1262.5p {vdd} 1287.5p 0 1762.5p 0 1787.5p {vdd} 2762.5p {vdd} 2787.5p 0 3762.5p 0 3787.5p {vdd} 4762.5p {vdd} 4787.5p 0 6762.5p 0 6787.5p {vdd} 7762.5p {vdd} 7787.5p 0 8262.5p 0 8287.5p {vdd})
Rm3 m3_src m3 200
Vl0 l0_src 0 pwl(0 0 1262.5p 0 1287.5p {vdd} 1762.5p {vdd} 1787.5p 0 2262.5p 0 2287.5p {vdd} 3762.5p {vdd} 3787.5p 0 5262.5p 0 5287.5p {vdd} 5762.5p {vdd} 5787.5p 0 6262.5p 0 6287.5p {vdd} 6762.5p {vdd} 6787.5p 0 7262.5p 0 7287.5p {vdd} 8262.5p {vdd} 8287.5p 0)
Rl0 l0_src l0 200
Vl1 l1_src 0 pwl(0 {vdd} 1262.5p {vdd} 1287.5p 0 2762.5p 0 2787.5p {vdd} 3762.5p {vdd} 3787.5p 0 4262.5p 0 4287.5p {vdd} 4762.5p {vdd} 4787.5p 0 5262.5p 0 5287.5p {vdd} 5762.5p {vdd} 5787.5p 0 6762.5p 0 6787.5p {vdd} 7762.5p {vdd} 7787.5p 0 8262.5p 0 8287.5p {vdd})
Rl1 l1_src l1 200
Vl2 l2_src 0 pwl(0 0 1762.5p 0 1787.5p {vdd} 2262.5p {vdd} 2287.5p 0 3262.5p 0 3287.5p {vdd} 3762.5p {vdd} 3787.5p 0 4262.5p 0 4287.5p {vdd} 4762.5p {vdd} 4787.5p 0 5762.5p 0 5787.5p {vdd} 8262.5p {vdd} 8287.5p 0)
Rl2 l2_src l2 200
Vl3 l3_src 0 pwl(0 0 762.5p 0 787.5p {vdd} 1762.5p {vdd} 1787.5p 0 3262.5p 0 3287.5p {vdd} 4762.5p {vdd} 4787.5p 0 5262.5p 0 5287.5p {vdd} 6262.5p {vdd} 6287.5p 0 7762.5p 0 7787.5p {vdd} 8262.5p {vdd} 8287.5p 0 8762.5p 0 8787.5p {vdd})
Rl3 l3_src l3 200

* the transmitter: clock buffers, both serialisers, predrivers and segments into the pad
Xtx ck0_in ck90_in ck180_in ck270_in m0 m1 m2 m3 l0 l1 l2 l3 oe pad vdd vddq 0 tx_slice
Cpad pad 0 200f
Rload vload pad 48

.option noopiter
.control
* Start from zero node voltages, as the lane does.
tran 1p 9.6n 0 1p uic

* Work on a 1 ps grid from here on, so slot windows can be read by index.
linearize
let failures = 0
let finish = time[length(time) - 1]
if finish < 9.59n
  echo "tx_ser: transient ended early"
  let failures = failures + 1
end
let supply = v(vdd)
let vhalf = supply[0]/2
let low = 0.2*supply[0]
let upper = 0.8*supply[0]

* slot delay: the first msb word (8) rises in slot 3, the second (1) falls after slot 0
let ck_launch = -1
let rise_at = -1
let fall_at = -1
meas tran ck_launch when v(ck0_in)=vhalf rise=1
let search = ck_launch + 2*500p + 250p
meas tran rise_at when v(xtx.msb)=vhalf rise=1 td=$&search
meas tran fall_at when v(xtx.msb)=vhalf fall=1 td=$&rise_at
if ck_launch < 0 | rise_at < 0 | fall_at < 0
  echo "tx_ser: no slot edge found"
  let failures = failures + 1
end
let rise_delay = rise_at - (ck_launch + 2*500p + 375p)
let fall_delay = fall_at - (ck_launch + 3*500p + 125p)
let slot_delay = (rise_delay + fall_delay)/2
let slot_skew = rise_delay - fall_delay

* serialiser output edges into the predrivers
let q_rise = 1
let q_fall = 1
meas tran q_rise trig v(xtx.msb) val=$&low rise=1 td=$&search targ v(xtx.msb) val=$&upper rise=1 td=$&search
meas tran q_fall trig v(xtx.msb) val=$&upper fall=1 td=$&search targ v(xtx.msb) val=$&low fall=1 td=$&search
let q_edge = max(q_rise, q_fall)

* buffered clock edges
let ck0_rise = 1
let ck0_fall = 1
let ck90_rise = 1
let ck90_fall = 1
let ck180_rise = 1
let ck180_fall = 1
let ck270_rise = 1
let ck270_fall = 1
meas tran ck0_rise trig v(xtx.ck0) val=$&low rise=1 td=3n targ v(xtx.ck0) val=$&upper rise=1 td=3n
meas tran ck0_fall trig v(xtx.ck0) val=$&upper fall=1 td=3n targ v(xtx.ck0) val=$&low fall=1 td=3n
meas tran ck90_rise trig v(xtx.ck90) val=$&low rise=1 td=3n targ v(xtx.ck90) val=$&upper rise=1 td=3n
meas tran ck90_fall trig v(xtx.ck90) val=$&upper fall=1 td=3n targ v(xtx.ck90) val=$&low fall=1 td=3n
meas tran ck180_rise trig v(xtx.ck180) val=$&low rise=1 td=3n targ v(xtx.ck180) val=$&upper rise=1 td=3n
meas tran ck180_fall trig v(xtx.ck180) val=$&upper fall=1 td=3n targ v(xtx.ck180) val=$&low fall=1 td=3n
meas tran ck270_rise trig v(xtx.ck270) val=$&low rise=1 td=3n targ v(xtx.ck270) val=$&upper rise=1 td=3n
meas tran ck270_fall trig v(xtx.ck270) val=$&upper fall=1 td=3n targ v(xtx.ck270) val=$&low fall=1 td=3n
let clk_edge = max(max(max(ck0_rise, ck0_fall), max(ck90_rise, ck90_fall)), max(max(ck180_rise, ck180_fall), max(ck270_rise, ck270_fall)))

* supply power of clock buffers and serialisers over eight cycles
let supply_current = 1
meas tran supply_current avg i(vdd) from=1.2n to=5.2n
if supply_current > 0
  let failures = failures + 1
end
let ser_power = -supply_current*supply[0]

* Slot windows: at each slot centre, the time on either side over which the stream stays on the
* sent side of vdd/2, counted up to half a slot, and the voltage at the centre.
compose expect_msb values 0 0 0 1 1 0 0 0 1 0 0 1 1 0 1 1 1 1 1 0 0 0 1 0 1 1 1 1 0 1 1 1 0 0 0 0 1 0 1 0 0 1 0 0 1 1 0 0 0 0 1 1 1 1 0 1 0 1 1 0 0 1 0 1
compose expect_lsb values 0 1 0 1 1 0 0 1 0 0 1 0 1 0 0 0 1 1 0 0 1 1 1 1 0 0 0 1 0 1 1 1 0 0 0 0 1 1 0 1 0 0 1 1 1 0 1 0 0 1 1 0 1 1 1 0 1 0 1 1 0 1 0 0
let first_slot = ck_launch + 2*500p + slot_delay + 62.5p
let slot_margin_msb = 1
let slot_margin_lsb = 1
let slot_margin_v = 10
let window_shortest = 1
let wrong_slots = 0
let k = 0
while k < 64
  let centre = floor((first_slot + 125p*k)/1p + 0.5)
  let sign_msb = 2*expect_msb[k] - 1
  let sign_lsb = 2*expect_lsb[k] - 1
  let level_msb = (v(xtx.msb)[centre] - vhalf)*sign_msb
  let level_lsb = (v(xtx.lsb)[centre] - vhalf)*sign_lsb
  let slot_margin_v = min(slot_margin_v, min(level_msb, level_lsb))
  if level_msb <= 0 | level_lsb <= 0
    let wrong_slots = wrong_slots + 1
  end
  let before_msb = 62p*mean(((v(xtx.msb)[centre - 62, centre - 1] - vhalf)*sign_msb) gt 0)
  let after_msb = 62p*mean(((v(xtx.msb)[centre + 1, centre + 62] - vhalf)*sign_msb) gt 0)
  let before_lsb = 62p*mean(((v(xtx.lsb)[centre - 62, centre - 1] - vhalf)*sign_lsb) gt 0)
  let after_lsb = 62p*mean(((v(xtx.lsb)[centre + 1, centre + 62] - vhalf)*sign_lsb) gt 0)
  let slot_margin_msb = min(slot_margin_msb, min(before_msb, after_msb))
  let slot_margin_lsb = min(slot_margin_lsb, min(before_lsb, after_lsb))
  let window_shortest = min(window_shortest, min(before_msb + after_msb, before_lsb + after_lsb))
  let k = k + 1
end
let failures = failures + wrong_slots

* Rise and fall delay of every edge on each stream against the ideal slot boundary. Within the
* 125 ps from one slot centre to the next, the crossing lies as far before the second centre as
* the stream spends on the new side of vdd/2.
let rise_msb = 0
let fall_msb = 0
let rise_lsb = 0
let fall_lsb = 0
let rises_msb = 0
let falls_msb = 0
let rises_lsb = 0
let falls_lsb = 0
let k = 1
while k < 64
  let boundary = ck_launch + 2*500p + 125p*k
  let start = floor((first_slot + 125p*(k - 1))/1p + 0.5) + 1
  let stop = start + 124
  if expect_msb[k] ne expect_msb[k - 1]
    let sign = 2*expect_msb[k] - 1
    let delay = time[stop] + 0.5p - 125p*mean(((v(xtx.msb)[start, stop] - vhalf)*sign) gt 0) - boundary
    if sign > 0
      let rise_msb = rise_msb + delay
      let rises_msb = rises_msb + 1
    else
      let fall_msb = fall_msb + delay
      let falls_msb = falls_msb + 1
    end
  end
  if expect_lsb[k] ne expect_lsb[k - 1]
    let sign = 2*expect_lsb[k] - 1
    let delay = time[stop] + 0.5p - 125p*mean(((v(xtx.lsb)[start, stop] - vhalf)*sign) gt 0) - boundary
    if sign > 0
      let rise_lsb = rise_lsb + delay
      let rises_lsb = rises_lsb + 1
    else
      let fall_lsb = fall_lsb + delay
      let falls_lsb = falls_lsb + 1
    end
  end
  let k = k + 1
end
if rises_msb < 1 | falls_msb < 1 | rises_lsb < 1 | falls_lsb < 1
  echo "tx_ser: a stream never switched"
  let failures = failures + 1
end
let fall_lag_msb_ps = 1e12*(fall_msb/falls_msb - rise_msb/rises_msb)
let fall_lag_lsb_ps = 1e12*(fall_lsb/falls_lsb - rise_lsb/rises_lsb)
let rise_delay_ps = 1e12*(rise_msb + rise_lsb)/(rises_msb + rises_lsb)
let fall_delay_ps = 1e12*(fall_msb + fall_lsb)/(falls_msb + falls_lsb)
let slot_margin = min(slot_margin_msb, slot_margin_lsb)
let slot_window_min = window_shortest + 1p
if slot_margin_v > 5
  echo "tx_ser: no slot was read"
  let failures = failures + 1
end

echo "slot_margin = $&slot_margin"
echo "slot_margin_msb = $&slot_margin_msb"
echo "slot_margin_lsb = $&slot_margin_lsb"
echo "slot_window_min = $&slot_window_min"
echo "slot_margin_v = $&slot_margin_v"
echo "wrong_slots = $&wrong_slots"
echo "slot_delay = $&slot_delay"
echo "slot_skew = $&slot_skew"
echo "rise_delay_ps = $&rise_delay_ps"
echo "fall_delay_ps = $&fall_delay_ps"
echo "fall_lag_msb_ps = $&fall_lag_msb_ps"
echo "fall_lag_lsb_ps = $&fall_lag_lsb_ps"
echo "clk_edge = $&clk_edge"
echo "q_edge = $&q_edge"
echo "ser_power = $&ser_power"
echo "failures = $&failures"
.endc
