rx_term bench: termination at the four pad levels, disabled leakage, enable kick under pad edges
.include ../circuits/rx_term.sp

Vq vddq 0 dc {vddq}

* DC instance, enable from a register-like output
Ven en_src 0 dc {vdd}
Ren en_src en 1k
Vpad pad 0 dc 0.35
Xterm pad en vddq 0 rx_term

* read: the bench POD driver into the enabled termination, levels 0 3 0 1 2 with 25 ps edges
Vread read_src 0 pwl(0 0 300p 0 325p {vddq} 800p {vddq} 825p 0 1300p 0 1325p {vddq/3} 1800p {vddq/3} 1825p {2*vddq/3})
Rread read_src read_pad 48
Cread read_pad 0 200f
Ron_en on_src on_en 1k
Von on_src 0 dc {vdd}
Xon read_pad on_en vddq 0 rx_term

* write: the driver and the line to the DRAM load on the disabled termination
Vwrite write_src 0 pwl(0 0 300p 0 325p {vddq} 800p {vddq} 825p 0 1300p 0 1325p {vddq/3} 1800p {vddq/3} 1825p {2*vddq/3})
Rwrite write_src write_pad 48
Rline write_pad line_end 48
Vline line_end 0 dc {vddq}
Cwrite write_pad 0 200f
Roff_en off_src off_en 1k
Voff off_src 0 dc 0
Xoff write_pad off_en vddq 0 rx_term

* KLU: the default sparse solver met a singular matrix at the first point of the leakage sweep
* at ss with fast passives, though every figure came out the same.
.option noopiter klu
.control
* Results are kept in variables, since each analysis opens a new plot.
set failures = 0

* resistance at levels 0 to 2, large signal
op
let top = v(vddq)
set top = "$&top"
let ohm = (v(vddq) - v(pad))/i(vpad)
set term_ohm_low = "$&ohm"
let switch = (v(vddq) - v(xterm.mid))/i(vpad)
set switch_ohm = "$&switch"
let share = switch/ohm
set switch_share = "$&share"
let vlevel = top*(0.5 + 1/6)
set vlevel = "$&vlevel"
alter vpad dc = $vlevel
op
let ohm = (v(vddq) - v(pad))/i(vpad)
set term_ohm_level1 = "$&ohm"
let vlevel = $top*(0.5 + 2/6)
set vlevel = "$&vlevel"
alter vpad dc = $vlevel
op
let ohm = (v(vddq) - v(pad))/i(vpad)
set term_ohm_level2 = "$&ohm"

* resistance at level 3, incremental, since no current flows there
let vbelow = $top - 0.01
set vbelow = "$&vbelow"
alter vpad dc = $vbelow
op
let ibelow = i(vpad)
set ibelow = "$&ibelow"
alter vpad dc = $top
op
let ohm = 0.01/($ibelow - i(vpad))
set term_ohm_high = "$&ohm"

* disabled leakage over the whole pad range in 1 mV steps
alter ven dc = 0
dc vpad 0 $top 1m
let failures = $failures
let leak = i(vpad)
let points = length(leak)
let expected = floor($top/1m + 0.5) + 1
if points < expected
  echo "rx_term: leakage sweep ended early"
  let failures = failures + 1
end
let index0 = floor($top*0.5/1m + 0.5)
let index1 = floor($top*(0.5 + 1/6)/1m + 0.5)
let index2 = floor($top*(0.5 + 2/6)/1m + 0.5)
let off_leak_level0_ua = 1e6*abs(leak[index0])
let off_leak_level1_ua = 1e6*abs(leak[index1])
let off_leak_level2_ua = 1e6*abs(leak[index2])
let off_leak_max_ua = 1e6*vecmax(abs(leak))

* roughness: the largest second difference against the largest current
* A smooth curve gives about 1e-3 at 1 mV steps, a jittering device near 1.
let curvature = abs(leak[0,points-3] - 2*leak[1,points-2] + leak[2,points-1])
let off_leak_roughness = vecmax(curvature)/vecmax(abs(leak))
echo "off_leak_level0_ua = $&off_leak_level0_ua"
echo "off_leak_level1_ua = $&off_leak_level1_ua"
echo "off_leak_level2_ua = $&off_leak_level2_ua"
echo "off_leak_max_ua = $&off_leak_max_ua"
echo "off_leak_roughness = $&off_leak_roughness"
set failures = "$&failures"

* enable kick under pad edges, both instances
tran 0.5p 2.3n
let failures = $failures
let finish = time[length(time) - 1]
if finish < 2.29n
  echo "rx_term: transient ended early"
  let failures = failures + 1
end
let kick_on_max = 1
let kick_on_min = 1
let kick_off_max = -1
let kick_off_min = 1
let pad_low = -1
let pad_high = -1
meas tran kick_on_max max v(xon.enb) from=0.2n to=2.3n
meas tran kick_on_min min v(xon.enb) from=0.2n to=2.3n
meas tran kick_off_max max v(xoff.enb) from=0.2n to=2.3n
meas tran kick_off_min min v(xoff.enb) from=0.2n to=2.3n
meas tran pad_low find v(write_pad) at=0.3n
meas tran pad_high find v(write_pad) at=0.8n
if pad_low < 0 | pad_high < 0
  let failures = failures + 1
end
let kick_enabled_v = max(abs(kick_on_max), abs(kick_on_min))
let kick_disabled_v = max(abs(kick_off_max - $top), abs(kick_off_min - $top))
let pad_step_v = pad_high - pad_low

echo "term_ohm_low = $term_ohm_low"
echo "term_ohm_level1 = $term_ohm_level1"
echo "term_ohm_level2 = $term_ohm_level2"
echo "term_ohm_high = $term_ohm_high"
echo "switch_ohm = $switch_ohm"
echo "switch_share = $switch_share"
echo "kick_enabled_v = $&kick_enabled_v"
echo "kick_disabled_v = $&kick_disabled_v"
echo "pad_step_v = $&pad_step_v"
echo "failures = $&failures"
.endc
