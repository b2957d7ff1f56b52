rx_strobe bench: strobe receiver with trim sweep, wake and divider load
.include ../circuits/rx_strobe.sp
.include ../circuits/rx_clkdiv.sp

* equivalent clock load of one phase: four StrongARM clock inputs, four deserialiser clk4g inputs
.subckt clock_load clk vdd vss
Nsa1p sa1 clk vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nsa1n sa1 clk vss vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nsa2p sa2 clk vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nsa2n sa2 clk vss vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nsa3p sa3 clk vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nsa3n sa3 clk vss vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nsa4p sa4 clk vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nsa4n sa4 clk vss vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nds1p ds1 clk vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nds1n ds1 clk vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nds2p ds2 clk vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nds2n ds2 clk vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nds3p ds3 clk vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nds3n ds3 clk vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nds4p ds4 clk vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nds4n ds4 clk vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Cwire clk vss {2f*cfactor} $ clock route across the slicer bank
Csa1 sa1 vss {0.5f*cfactor}
Csa2 sa2 vss {0.5f*cfactor}
Csa3 sa3 vss {0.5f*cfactor}
Csa4 sa4 vss {0.5f*cfactor}
Cds1 ds1 vss {0.3f*cfactor}
Cds2 ds2 vss {0.3f*cfactor}
Cds3 ds3 vss {0.3f*cfactor}
Cds4 ds4 vss {0.3f*cfactor}
.ends

* deserialiser clk1g inputs
.subckt clk1g_load clk vdd vss
Nd1p d1 clk vdd vdd pmos_lvt l=20n nfin=8 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nd1n d1 clk vss vss nmos_lvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07
Cwire clk vss {2f*cfactor}
Cd1 d1 vss {1f*cfactor}
.ends

* supplies
Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}
Vhalf vh 0 {vdd/2}
Vlow v20 0 {0.2*vdd}
Vhigh v80 0 {0.8*vdd}

* bias as rx_bias defines it
Ibias 0 nbias 40u
Nbias nbias nbias 0 0 nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07

* strobe driver, 48 ohm per leg, 4 GHz with 40 ps edges
Vsp sp 0 PULSE({vddq/2-0.15} {vddq/2+0.15} 200p 40p 40p 85p 250p)
Vsn sn 0 PULSE({vddq/2+0.15} {vddq/2-0.15} 200p 40p 40p 85p 250p)
Rsp sp dqs_p 48
Rsn sn dqs_n 48
Cpad_p dqs_p 0 200f
Cpad_n dqs_n 0 200f

* enable and trim codes: code 16 until 6 ns, then 0..31 at 1 ns a code
Ven en_s 0 PWL(0 0 1n 0 1.02n {vdd})
Ren en_s en 100
Vb0 b0_s 0 PULSE(0 {vdd} 7n 20p 20p 0.98n 2n)
Vb1 b1_s 0 PULSE(0 {vdd} 8n 20p 20p 1.98n 4n)
Vb2 b2_s 0 PULSE(0 {vdd} 10n 20p 20p 3.98n 8n)
Vb3 b3_s 0 PULSE(0 {vdd} 14n 20p 20p 7.98n 16n)
Vb4 b4_s 0 PWL(0 {vdd} 6n {vdd} 6.02n 0 22n 0 22.02n {vdd})
Rb0 b0_s b0 100
Rb1 b1_s b1 100
Rb2 b2_s b2 100
Rb3 b3_s b3 100
Rb4 b4_s b4 100

* block and its loads
Xstrobe dqs_p dqs_n en b0 b1 b2 b3 b4 b0 b1 b2 b3 b4 nbias clk_even clk_odd vdd 0 rx_strobe
Xload_even clk_even vdd_load 0 clock_load
Xload_odd clk_odd vdd_load 0 clock_load
Vrst rst_s 0 PWL(0 {vdd} 2.5n {vdd} 2.52n 0)
Rrst rst_s rst 100
Xdivider clk_even rst clk1g vdd_load 0 rx_clkdiv
Xload_1g clk1g vdd_load 0 clk1g_load

.tran 1p 38.5n

.control
run
let vd = v(dqs_p) - v(dqs_n)
let vh = 0.5*v(vdd)[0]
let vlow = 0.2*v(vdd)[0]
let vhigh = 0.8*v(vdd)[0]
let period = 250p
let failures = 0

* steady state at code 16
let tw = 5n
let t_dqs = -1
let t_ce = -1
let t_co = -1
let t_dqsn = -1
meas tran t_dqs when vd=0 rise=1 td=$&tw
meas tran t_ce when v(clk_even)=$&vh rise=1 td=$&t_dqs
meas tran t_co when v(clk_odd)=$&vh rise=1 td=$&t_ce
meas tran t_dqsn when vd=0 fall=1 td=$&t_dqs
if t_dqs < 0 | t_ce < 0 | t_co < 0 | t_dqsn < 0
  let failures = failures + 1
end
let strobe_delay = t_ce - t_dqs
let duty_error = t_co - t_ce - 0.5*period
let input_skew = t_dqsn - t_dqs - 0.5*period
let delay_odd = t_co - t_dqsn

* edges
let t_from = t_ce - 50p
let t_fall = t_ce + 50p
meas tran rise_even trig v(clk_even) val=$&vlow rise=1 td=$&t_from targ v(clk_even) val=$&vhigh rise=1 td=$&t_from
meas tran fall_even trig v(clk_even) val=$&vhigh fall=1 td=$&t_fall targ v(clk_even) val=$&vlow fall=1 td=$&t_fall
let t_from = t_co - 50p
let t_fall = t_co + 50p
meas tran rise_odd trig v(clk_odd) val=$&vlow rise=1 td=$&t_from targ v(clk_odd) val=$&vhigh rise=1 td=$&t_from
meas tran fall_odd trig v(clk_odd) val=$&vhigh fall=1 td=$&t_fall targ v(clk_odd) val=$&vlow fall=1 td=$&t_fall
let clk_edge = -1
if length(rise_even) & length(fall_even) & length(rise_odd) & length(fall_odd)
  let clk_edge = max(max(rise_even, fall_even), max(rise_odd, fall_odd))
else
  let failures = failures + 1
end

* supply power of the block
let i_strobe = 1
meas tran i_strobe avg i(vdd) from=4n to=6n
if i_strobe > 0
  let failures = failures + 1
end
let strobe_power = -i_strobe*v(vdd)[0]
let i_idle = 1
meas tran i_idle avg i(vdd) from=0.3n to=0.95n
if i_idle > 0
  let failures = failures + 1
end
let idle_power = -i_idle*v(vdd)[0]

* wake from en rising
let t_en = -1
meas tran t_en when v(en)=$&vh rise=1
meas tran idle_clk_max max v(clk_even) from=0.3n to=$&t_en
meas tran idle_odd_max max v(clk_odd) from=0.3n to=$&t_en
let idle_clk_max = max(idle_clk_max, idle_odd_max)
let t_wake = -1
let n = 1
while n <= 16
  let t_n = -1
  meas tran t_n when v(clk_even)=$&vh rise=$&n td=$&t_en
  if t_n < 0
    let failures = failures + 1
  end
  let phase = (t_n - t_ce)/period
  let error = (phase - floor(phase + 0.5))*period
  if abs(error) >= 2p
    let t_wake = -1
  else
    if t_wake < 0
      let t_wake = t_n
    end
  end
  let n = n + 1
end
let wake_time = t_wake - t_en
if t_wake < 0
  let failures = failures + 1
end

* trim sweep, one code a nanosecond from 6 ns
let k = 0
let step_max = 0
let step_min = 1
let residual_best = 1
let trained_odd_code = -1
while k < 32
  let tw = 6.6n + k*1n
  let t_p = -1
  let t_n = -1
  let t_e = -1
  let t_o = -1
  meas tran t_p when vd=0 rise=1 td=$&tw
  meas tran t_n when vd=0 fall=1 td=$&tw
  meas tran t_e when v(clk_even)=$&vh rise=1 td=$&t_p
  meas tran t_o when v(clk_odd)=$&vh rise=1 td=$&t_n
  if t_p < 0 | t_n < 0 | t_e < 0 | t_o < 0
    let failures = failures + 1
  end
  let d_e = t_e - t_p
  let d_o = t_o - t_n
  echo "trim code $&k even $&d_e odd $&d_o"
  if k = 0
    let d_e0 = d_e
    let d_o0 = d_o
  else
    let step_max = max(step_max, max(d_e - d_e_last, d_o - d_o_last))
    let step_min = min(step_min, min(d_e - d_e_last, d_o - d_o_last))
  end
  let residual = d_o + input_skew - strobe_delay
  if abs(residual) < abs(residual_best)
    let residual_best = residual
    let trained_odd_code = k
  end
  let d_e_last = d_e
  let d_o_last = d_o
  let k = k + 1
end
let trim_range_even = d_e - d_e0
let trim_range_odd = d_o - d_o0
let trim_step_even = trim_range_even/31
let trim_step_odd = trim_range_odd/31
let trim_step_max = step_max
let trim_step_min = step_min
let duty_error_trained = residual_best

print strobe_delay
print delay_odd
print duty_error
print input_skew
print trim_step_even
print trim_step_odd
print trim_step_max
print trim_step_min
print trim_range_even
print trim_range_odd
print duty_error_trained
print trained_odd_code
print clk_edge
print strobe_power
print idle_power
print wake_time
print idle_clk_max
print failures
.endc
