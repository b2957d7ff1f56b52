rx_clkdiv bench: divider delay and start count for two reset phases
.include ../circuits/rx_clkdiv.sp

* deserialiser clk1g inputs, eight of about 3 fins each
.subckt clk1g_load clk vdd vss
Nd1p d1 clk vdd vdd pmos_lvt l=20n nfin=8 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nd1n d1 clk vss vss nmos_lvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07
Cwire clk vss {2f*cfactor}
Cd1 d1 vss {1f*cfactor}
.ends

* supplies
Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}

* 4 GHz clock with 15 ps edges, rising at 107.5 ps + n*250 ps
Vclk clk_s 0 PULSE(0 {vdd} 100p 15p 15p 110p 250p)
Rclk clk_s clk 100

* resets falling 52 ps and 182 ps after the same clock edge at 2.1075 ns
Vrsta rst_a_s 0 PWL(0 {vdd} 2.15n {vdd} 2.17n 0)
Vrstb rst_b_s 0 PWL(0 {vdd} 2.28n {vdd} 2.30n 0)
Rrsta rst_a_s rst_a 100
Rrstb rst_b_s rst_b 100

Xdiv_a clk rst_a clk1g_a vdd 0 rx_clkdiv
Xdiv_b clk rst_b clk1g_b vdd 0 rx_clkdiv
Xload_a clk1g_a vdd_load 0 clk1g_load
Xload_b clk1g_b vdd_load 0 clk1g_load

.tran 1p 8n

.control
run
let vh = 0.5*v(vdd)[0]
let period = 250p
let failures = 0

* hold low while reset is high
meas tran held_a max v(clk1g_a) from=0.3n to=2.1n
meas tran held_b max v(clk1g_b) from=0.3n to=2.2n
let clk1g_reset_max = max(held_a, held_b)

* start count for each reset phase
let t_ra = -1
let t_rb = -1
let t_ea = -1
let t_eb = -1
let t_fa = -1
let t_fb = -1
meas tran t_ra when v(rst_a)=$&vh fall=1
meas tran t_rb when v(rst_b)=$&vh fall=1
meas tran t_ea when v(clk)=$&vh rise=1 td=$&t_ra
meas tran t_eb when v(clk)=$&vh rise=1 td=$&t_rb
meas tran t_fa when v(clk1g_a)=$&vh rise=1 td=$&t_ra
meas tran t_fb when v(clk1g_b)=$&vh rise=1 td=$&t_rb
if t_ra < 0 | t_rb < 0 | t_ea < 0 | t_eb < 0 | t_fa < 0 | t_fb < 0
  let failures = failures + 1
end
let clkdiv_start_a = floor((t_fa - t_ea)/period) + 1
let clkdiv_start_b = floor((t_fb - t_eb)/period) + 1

* settled delay, period and duty
let t_1g = -1
let t_1g_next = -1
let t_1g_fall = -1
meas tran t_1g when v(clk1g_a)=$&vh rise=1 td=5n
meas tran t_1g_next when v(clk1g_a)=$&vh rise=2 td=5n
meas tran t_1g_fall when v(clk1g_a)=$&vh fall=1 td=$&t_1g
let t_win = t_1g - 240p
let t_clk = -1
meas tran t_clk when v(clk)=$&vh rise=1 td=$&t_win
if t_1g < 0 | t_1g_next < 0 | t_1g_fall < 0 | t_clk < 0
  let failures = failures + 1
end
let clkdiv_delay = t_1g - t_clk
let clk1g_period = t_1g_next - t_1g
let clk1g_duty = (t_1g_fall - t_1g)/clk1g_period
let vlow = 0.2*v(vdd)[0]
let vhigh = 0.8*v(vdd)[0]
let t_from = t_1g - 60p
meas tran clk1g_edge trig v(clk1g_a) val=$&vlow rise=1 td=$&t_from targ v(clk1g_a) val=$&vhigh rise=1 td=$&t_from

print clkdiv_delay
print clkdiv_start_a
print clkdiv_start_b
print clk1g_period
print clk1g_duty
print clk1g_edge
print clk1g_reset_max
print failures
.endc
