rx_strobe bench: strobe receiver with both sampling delays scanned code by code, wake, idle and divider load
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

* bias as rx_bias defines it
Ibias 0 nbias 40u
Nbias nbias nbias 0 0 nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07

* strobe driver, 48 ohm per leg, 4 GHz with 40 ps edges
* The strobe pauses from 5.1 to 6.2 ns. The first edges after the pause give each phase's whole
* delay, which is longer than a strobe period at some codes.
Vsp_burst sp sp_restart PULSE(0 0.3 200p 40p 40p 85p 250p 20)
Vsp_restart sp_restart sp_base PULSE(0 0.3 6.2n 40p 40p 85p 250p)
Vsp_base sp_base 0 {vddq/2-0.15}
Vsn_burst sn sn_restart PULSE(0 -0.3 200p 40p 40p 85p 250p 20)
Vsn_restart sn_restart sn_base PULSE(0 -0.3 6.2n 40p 40p 85p 250p)
Vsn_base sn_base 0 {vddq/2+0.15}
Rsp sp dqs_p 48
Rsn sn dqs_n 48
Cpad_p dqs_p 0 200f
Cpad_n dqs_n 0 200f

* enable
Ven en_source 0 PWL(0 0 1n 0 1.02n {vdd})
Ren en_source en 100

* delay codes, each from its own register output
* The control block writes every code waveform from the scan plan before the run.
Vcode_even_coarse1 even_coarse1_source 0 PWL(0 0)
Vcode_even_coarse2 even_coarse2_source 0 PWL(0 0)
Vcode_even_coarse3 even_coarse3_source 0 PWL(0 0)
Vcode_even_coarse4 even_coarse4_source 0 PWL(0 0)
Vcode_even_coarse5 even_coarse5_source 0 PWL(0 0)
Vcode_even_coarse6 even_coarse6_source 0 PWL(0 0)
Vcode_even_coarse7 even_coarse7_source 0 PWL(0 0)
Vcode_even_coarse8 even_coarse8_source 0 PWL(0 0)
Vcode_even_coarse9 even_coarse9_source 0 PWL(0 0)
Vcode_even_coarse10 even_coarse10_source 0 PWL(0 0)
Vcode_even_fine0 even_fine0_source 0 PWL(0 0)
Vcode_even_fine1 even_fine1_source 0 PWL(0 0)
Vcode_even_fine2 even_fine2_source 0 PWL(0 0)
Vcode_even_fine3 even_fine3_source 0 PWL(0 0)
Vcode_even_fine4 even_fine4_source 0 PWL(0 0)
Vcode_odd_coarse1 odd_coarse1_source 0 PWL(0 0)
Vcode_odd_coarse2 odd_coarse2_source 0 PWL(0 0)
Vcode_odd_coarse3 odd_coarse3_source 0 PWL(0 0)
Vcode_odd_coarse4 odd_coarse4_source 0 PWL(0 0)
Vcode_odd_coarse5 odd_coarse5_source 0 PWL(0 0)
Vcode_odd_coarse6 odd_coarse6_source 0 PWL(0 0)
Vcode_odd_coarse7 odd_coarse7_source 0 PWL(0 0)
Vcode_odd_coarse8 odd_coarse8_source 0 PWL(0 0)
Vcode_odd_coarse9 odd_coarse9_source 0 PWL(0 0)
Vcode_odd_coarse10 odd_coarse10_source 0 PWL(0 0)
Vcode_odd_fine0 odd_fine0_source 0 PWL(0 0)
Vcode_odd_fine1 odd_fine1_source 0 PWL(0 0)
Vcode_odd_fine2 odd_fine2_source 0 PWL(0 0)
Vcode_odd_fine3 odd_fine3_source 0 PWL(0 0)
Vcode_odd_fine4 odd_fine4_source 0 PWL(0 0)
Rcode_even_coarse1 even_coarse1_source even_coarse1 2k
Rcode_even_coarse2 even_coarse2_source even_coarse2 2k
Rcode_even_coarse3 even_coarse3_source even_coarse3 2k
Rcode_even_coarse4 even_coarse4_source even_coarse4 2k
Rcode_even_coarse5 even_coarse5_source even_coarse5 2k
Rcode_even_coarse6 even_coarse6_source even_coarse6 2k
Rcode_even_coarse7 even_coarse7_source even_coarse7 2k
Rcode_even_coarse8 even_coarse8_source even_coarse8 2k
Rcode_even_coarse9 even_coarse9_source even_coarse9 2k
Rcode_even_coarse10 even_coarse10_source even_coarse10 2k
Rcode_even_fine0 even_fine0_source even_fine0 2k
Rcode_even_fine1 even_fine1_source even_fine1 2k
Rcode_even_fine2 even_fine2_source even_fine2 2k
Rcode_even_fine3 even_fine3_source even_fine3 2k
Rcode_even_fine4 even_fine4_source even_fine4 2k
Rcode_odd_coarse1 odd_coarse1_source odd_coarse1 2k
Rcode_odd_coarse2 odd_coarse2_source odd_coarse2 2k
Rcode_odd_coarse3 odd_coarse3_source odd_coarse3 2k
Rcode_odd_coarse4 odd_coarse4_source odd_coarse4 2k
Rcode_odd_coarse5 odd_coarse5_source odd_coarse5 2k
Rcode_odd_coarse6 odd_coarse6_source odd_coarse6 2k
Rcode_odd_coarse7 odd_coarse7_source odd_coarse7 2k
Rcode_odd_coarse8 odd_coarse8_source odd_coarse8 2k
Rcode_odd_coarse9 odd_coarse9_source odd_coarse9 2k
Rcode_odd_coarse10 odd_coarse10_source odd_coarse10 2k
Rcode_odd_fine0 odd_fine0_source odd_fine0 2k
Rcode_odd_fine1 odd_fine1_source odd_fine1 2k
Rcode_odd_fine2 odd_fine2_source odd_fine2 2k
Rcode_odd_fine3 odd_fine3_source odd_fine3 2k
Rcode_odd_fine4 odd_fine4_source odd_fine4 2k

* block and its loads
Xstrobe dqs_p dqs_n en even_coarse1 even_coarse2 even_coarse3 even_coarse4 even_coarse5 even_coarse6
+ even_coarse7 even_coarse8 even_coarse9 even_coarse10 even_fine0 even_fine1 even_fine2 even_fine3
+ even_fine4 odd_coarse1 odd_coarse2 odd_coarse3 odd_coarse4 odd_coarse5 odd_coarse6 odd_coarse7
+ odd_coarse8 odd_coarse9 odd_coarse10 odd_fine0 odd_fine1 odd_fine2 odd_fine3 odd_fine4 nbias
+ clk_even clk_odd vdd 0 rx_strobe
Xload_even clk_even vdd_load 0 clock_load
Xload_odd clk_odd vdd_load 0 clock_load

* divider, held in reset while the strobe pauses
Vrst rst_source 0 PWL(0 {vdd} 2.5n {vdd} 2.52n 0 5.1n 0 5.12n {vdd} 6.5n {vdd} 6.52n 0)
Rrst rst_source rst 100
Xdivider clk_even rst clk1g vdd_load 0 rx_clkdiv
Xload_1g clk1g vdd_load 0 clk1g_load

.csparam code_level = {vdd}

* Steps of up to 5 ps move single delay steps by up to 0.25 ps against a run at 1 ps, so the
* time step is held to 2 ps.
.tran 5p 205n 0 2p

.control
* scan plan
* Window 0 holds the middle code (coarse 5, fine 16) from the start, through wake and the pause,
* and gives the first search delay. The other windows follow the middle fine sweep, the upper coarse codes, the last fine sweep,
* the lower coarse codes and the first fine sweep, so that no two windows in a row differ by
* more than a fine range. A window's clock edge is searched near the delay of its reference window.
let windows = 113
let plan_coarse = vector(windows)*0
let plan_fine = vector(windows)*0
let plan_reference = vector(windows)*0 - 1
let plan_coarse[0] = 5
let plan_fine[0] = 16
let k = 1
let f = 16
while f < 48
  let plan_coarse[k] = 5
  let plan_fine[k] = f - 32*floor(f/32)
  let k = k + 1
  let f = f + 1
end
let window_middle_fine0 = 17
let c = 6
while c < 10
  let plan_coarse[k] = c
  let plan_fine[k] = 0
  let plan_coarse[k+1] = c
  let plan_fine[k+1] = 31
  let k = k + 2
  let c = c + 1
end
let f = 0
while f < 32
  let plan_coarse[k] = 10
  let plan_fine[k] = f
  let k = k + 1
  let f = f + 1
end
let plan_reference[k] = window_middle_fine0
let c = 4
while c > 0
  let plan_coarse[k] = c
  let plan_fine[k] = 31
  let plan_coarse[k+1] = c
  let plan_fine[k+1] = 0
  let k = k + 2
  let c = c - 1
end
let f = 31
while f >= 0
  let plan_coarse[k] = 0
  let plan_fine[k] = f
  let k = k + 1
  let f = f - 1
end
if k <> windows
  echo "scan plan has $&k windows"
end

* window timing
* Codes change just after a strobe rising edge, and each window is seven strobe periods long.
* The measured pair of edges enters four periods after the change. An edge that passes a leg as
* it switches moves by up to 20 ps, and the line carries part of that into the next two edges, so
* the pair two periods after the change read up to 1.5 ps early on the even phase at ss.
let period = 250p
let window = 1.75n
let t_restart = 6.2n
let t_first = t_restart + 1.75n + 25p
let t_edge = 20p
let points = vector(2 + 4*(windows - 1))

* code waveforms
let bit = 1
foreach port even_coarse1 even_coarse2 even_coarse3 even_coarse4 even_coarse5 even_coarse6 even_coarse7 even_coarse8 even_coarse9 even_coarse10 even_fine0 even_fine1 even_fine2 even_fine3 even_fine4
  let j = 0
  while j < windows
    if bit <= 10
      let level = plan_coarse[j] >= bit
    else
      let level = floor(plan_fine[j]/2^(bit - 11)) - 2*floor(plan_fine[j]/2^(bit - 10))
    end
    if j = 0
      let points[0] = 0
      let points[1] = level*code_level
    else
      let t_change = t_first + (j - 1)*window
      let points[4*j - 2] = t_change
      let points[4*j - 1] = level_last*code_level
      let points[4*j] = t_change + t_edge
      let points[4*j + 1] = level*code_level
    end
    let level_last = level
    let j = j + 1
  end
  alter @{vcode_$port}[pwl] = points
  let bit = bit + 1
end

let bit = 1
foreach port odd_coarse1 odd_coarse2 odd_coarse3 odd_coarse4 odd_coarse5 odd_coarse6 odd_coarse7 odd_coarse8 odd_coarse9 odd_coarse10 odd_fine0 odd_fine1 odd_fine2 odd_fine3 odd_fine4
  let j = 0
  while j < windows
    if bit <= 10
      let level = plan_coarse[j] >= bit
    else
      let level = floor(plan_fine[j]/2^(bit - 11)) - 2*floor(plan_fine[j]/2^(bit - 10))
    end
    if j = 0
      let points[0] = 0
      let points[1] = level*code_level
    else
      let t_change = t_first + (j - 1)*window
      let points[4*j - 2] = t_change
      let points[4*j - 1] = level_last*code_level
      let points[4*j] = t_change + t_edge
      let points[4*j + 1] = level*code_level
    end
    let level_last = level
    let j = j + 1
  end
  alter @{vcode_$port}[pwl] = points
  let bit = bit + 1
end
run

let vd = v(dqs_p) - v(dqs_n)
let vh = 0.5*v(vdd)[0]
let vlow = 0.2*v(vdd)[0]
let vhigh = 0.8*v(vdd)[0]
let failures = 0

* supply power of the block
let i_strobe = 1
meas tran i_strobe avg i(vdd) from=3.5n to=5n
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

* edges at the middle code
let t_ce = -1
let t_co = -1
meas tran t_ce when v(clk_even)=$&vh rise=1 td=4.5n
meas tran t_co when v(clk_odd)=$&vh rise=1 td=4.5n
let t_from = t_ce - 50p
let t_fall = t_ce + 50p
meas tran rise_even trig v(clk_even) val=$&vlow rise=1 td=$&t_from targ v(clk_even) val=$&vhigh rise=1 td=$&t_from
meas tran fall_even trig v(clk_even) val=$&vhigh fall=1 td=$&t_fall targ v(clk_even) val=$&vlow fall=1 td=$&t_fall
let t_from = t_co - 50p
let t_fall = t_co + 50p
meas tran rise_odd trig v(clk_odd) val=$&vlow rise=1 td=$&t_from targ v(clk_odd) val=$&vhigh rise=1 td=$&t_from
meas tran fall_odd trig v(clk_odd) val=$&vhigh fall=1 td=$&t_fall targ v(clk_odd) val=$&vlow fall=1 td=$&t_fall
let clk_edge = -1
if t_ce > 0 & t_co > 0 & length(rise_even) & length(fall_even) & length(rise_odd) & length(fall_odd)
  let clk_edge = max(max(rise_even, fall_even), max(rise_odd, fall_odd))
else
  let failures = failures + 1
end

* code line ripple with the legs switching
meas tran ripple_coarse pp v(even_coarse5) from=3.5n to=5n
meas tran ripple_fine pp v(even_fine4) from=3.5n to=5n
meas tran ripple_odd_coarse pp v(odd_coarse5) from=3.5n to=5n
meas tran ripple_odd_fine pp v(odd_fine4) from=3.5n to=5n
let code_ripple_mv = 1000*max(max(ripple_coarse, ripple_fine), max(ripple_odd_coarse, ripple_odd_fine))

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

* whole delay at the middle code from the first edges after the pause
let t_p = -1
let t_n = -1
let t_e = -1
let t_o = -1
meas tran t_p when vd=0 rise=1 td=$&t_restart
meas tran t_n when vd=0 fall=1 td=$&t_p
meas tran t_e when v(clk_even)=$&vh rise=1 td=$&t_p
meas tran t_o when v(clk_odd)=$&vh rise=1 td=$&t_n
if t_p < 0 | t_n < 0 | t_e < 0 | t_o < 0
  let failures = failures + 1
end
let guess_even = t_e - t_p
let guess_odd = t_o - t_n

* each window's edge while its code is held
* The edge is the first one after the strobe edge plus the reference delay less half a period.
let delay_even = vector(windows)*0
let delay_odd = vector(windows)*0
let late_edges = 0
let high_min = 1
let high_max = 0
let j = 0
while j < windows
  if j = 0
    let t_window = t_restart + 0.5n
    let t_next = t_first
  else
    let t_window = t_first + (j - 1)*window
    let t_next = t_window + window
    if plan_reference[j] >= 0
      let guess_even = delay_even[plan_reference[j]]
      let guess_odd = delay_odd[plan_reference[j]]
    end
  end
  let t_start = t_window + 900p
  if j = 0
    let t_start = t_window + 400p
  end
  let t_p = -1
  let t_n = -1
  let t_e = -1
  let t_o = -1
  meas tran t_p when vd=0 rise=1 td=$&t_start
  meas tran t_n when vd=0 fall=1 td=$&t_p
  let t_search_even = t_p + guess_even - 0.5*period
  meas tran t_e when v(clk_even)=$&vh rise=1 td=$&t_search_even
  let t_search_odd = t_n + guess_odd - 0.5*period
  meas tran t_o when v(clk_odd)=$&vh rise=1 td=$&t_search_odd
  if t_p < 0 | t_n < 0 | t_e < 0 | t_o < 0
    let failures = failures + 1
  end
  if t_e > t_next | t_o > t_next
    let late_edges = late_edges + 1
  end

  * A meas result keeps seven digits, which is only 0.1 ps past 100 ns, so each delay and high
  * time is measured as a difference.
  let d_e = -1
  let d_o = -1
  let h_e = -1
  let h_o = -1
  meas tran d_e trig vd val=0 rise=1 td=$&t_start targ v(clk_even) val=$&vh rise=1 td=$&t_search_even
  meas tran d_o trig vd val=0 fall=1 td=$&t_p targ v(clk_odd) val=$&vh rise=1 td=$&t_search_odd
  meas tran h_e trig v(clk_even) val=$&vh rise=1 td=$&t_search_even targ v(clk_even) val=$&vh fall=1 td=$&t_e
  meas tran h_o trig v(clk_odd) val=$&vh rise=1 td=$&t_search_odd targ v(clk_odd) val=$&vh fall=1 td=$&t_o
  if d_e < 0 | d_o < 0 | h_e < 0 | h_o < 0
    let failures = failures + 1
  end
  let delay_even[j] = d_e
  let delay_odd[j] = d_o
  let high_min = min(high_min, min(h_e, h_o))
  let high_max = max(high_max, max(h_e, h_o))
  if j = 1
    let input_skew = t_n - t_p - 0.5*period
  end
  let guess_even = delay_even[j]
  let guess_odd = delay_odd[j]
  let j = j + 1
end
let failures = failures + late_edges
let strobe_delay = delay_even[1]
let delay_odd_middle = delay_odd[1]
let duty_error = delay_odd[1] - delay_even[1] + input_skew
let clock_high_min_ps = 1e12*high_min
let clock_high_max_ps = 1e12*high_max

* delay by code, the odd phase from 352 on
let table = vector(704)*0 - 1
let j = 1
while j < windows
  let cell = 32*plan_coarse[j] + plan_fine[j]
  let table[cell] = delay_even[j]
  let table[352 + cell] = delay_odd[j]
  let j = j + 1
end

* odd code that takes out the duty error
let residual_best = 1
let trained_odd_coarse = -1
let trained_odd_fine = -1
let j = 1
while j < windows
  let residual = delay_odd[j] - delay_even[1] + input_skew
  if abs(residual) < abs(residual_best)
    let residual_best = residual
    let trained_odd_coarse = plan_coarse[j]
    let trained_odd_fine = plan_fine[j]
  end
  let j = j + 1
end
let duty_error_trained = residual_best

* scan in order of delay
* Fine sweeps are whole at coarse 0, 5 and 10. Each coarse code is entered from the last fine
* code of the one below, at the first fine code that is later; where only fine 0 and 31 are
* measured, fine 0 must come no later than 2 ps after the last fine code below.
let result = vector(12)*0
let p = 0
while p < 2
  let offset = 352*p
  let fine_step_max = 0
  let fine_range_min = 1
  let coarse_step_max = 0
  let coarse_step_min = 1
  let backward = 0
  let low = 1
  let high = -1
  let j = 0
  while j < 352
    if table[offset + j] > -1
      let low = min(low, table[offset + j])
      let high = max(high, table[offset + j])
    end
    let j = j + 1
  end
  let c = 0
  while c <= 10
    let base = offset + 32*c
    let fine_range_min = min(fine_range_min, table[base + 31] - table[base])
    if c = 0 | c = 5 | c = 10
      let f = 1
      while f < 32
        let step = table[base + f] - table[base + f - 1]
        let fine_step_max = max(fine_step_max, step)
        if step <= 0 | step > 2p
          let backward = backward + 1
        end
        let f = f + 1
      end
    end
    if c > 0
      let last = table[base - 1]
      let step = table[base] - table[base - 32]
      let coarse_step_max = max(coarse_step_max, step)
      let coarse_step_min = min(coarse_step_min, step)
      if step <= 0
        let backward = backward + 1
      end
      if c = 5 | c = 10
        let entry = -1
        let f = 31
        while f >= 0
          if table[base + f] > last
            let entry = table[base + f]
          end
          let f = f - 1
        end
        if entry < 0 | entry - last > 2p
          let backward = backward + 1
        end
      else
        if table[base] - last > 2p
          let backward = backward + 1
        end
      end
    end
    let c = c + 1
  end
  let result[6*p] = 1e12*(high - low)
  let result[6*p + 1] = 1e12*fine_step_max
  let result[6*p + 2] = 1e12*fine_range_min
  let result[6*p + 3] = 1e12*coarse_step_max
  let result[6*p + 4] = 1e12*coarse_step_min
  let result[6*p + 5] = backward
  let p = p + 1
end
let even_range_ps = result[0]
let even_fine_step_max_ps = result[1]
let even_fine_range_ps = result[2]
let even_coarse_step_max_ps = result[3]
let even_coarse_step_min_ps = result[4]
let even_backward_steps = result[5]
let odd_range_ps = result[6]
let odd_fine_step_max_ps = result[7]
let odd_fine_range_ps = result[8]
let odd_coarse_step_max_ps = result[9]
let odd_coarse_step_min_ps = result[10]
let odd_backward_steps = result[11]

echo "coarse fine even_ps odd_ps"
let j = 0
while j < windows
  let shown_even = 1e12*delay_even[j]
  let shown_odd = 1e12*delay_odd[j]
  let shown_coarse = plan_coarse[j]
  let shown_fine = plan_fine[j]
  echo "code $&shown_coarse $&shown_fine $&shown_even $&shown_odd"
  let j = j + 1
end

print even_range_ps
print even_fine_step_max_ps
print even_fine_range_ps
print even_coarse_step_max_ps
print even_coarse_step_min_ps
print even_backward_steps
print odd_range_ps
print odd_fine_step_max_ps
print odd_fine_range_ps
print odd_coarse_step_max_ps
print odd_coarse_step_min_ps
print odd_backward_steps
print strobe_delay
print delay_odd_middle
print duty_error
print input_skew
print duty_error_trained
print trained_odd_coarse
print trained_odd_fine
print clk_edge
print clock_high_min_ps
print clock_high_max_ps
print code_ripple_mv
print strobe_power
print idle_power
print wake_time
print idle_clk_max
print late_edges
print failures
.endc
