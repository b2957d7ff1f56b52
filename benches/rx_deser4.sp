rx_deser4 bench: 16 words through a real slicer on each clock phase
.param vcm=0.45 od=20m t1g=80p
.include ../circuits/rx_slicer.sp
.include ../circuits/rx_deser4.sp

* The pass-gate nodes of rx_deser4 float at DC, so a 10 GOhm shunt on every node lets the operating point converge.
.option rshunt=1e10

* stand-in for four DFE pairs on q and qb
.subckt dfe_load q qb vdd vss
Vsum sum vss 0.5
Nd1p sum q t1 vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nd1n sum qb t1 vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nd2p sum q t2 vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nd2n sum qb t2 vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nd3p sum q t3 vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nd3n sum qb t3 vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nd4p sum q t4 vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nd4n sum qb t4 vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Rt1 t1 vss 3k
Rt2 t2 vss 3k
Rt3 t3 vss 3k
Rt4 t4 vss 3k
Cwq q vss {0.5f*cfactor}
Cwqb qb vss {0.5f*cfactor}
.ends

* one digital input as the deserialiser's next stage
.subckt word_load q vdd vss
Nn z q vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Np z q vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Cz z vss 0.3f
.ends

* supplies
Vvdd vdd 0 {vdd}
Vss vss 0 0

* clocks: clk_even rises (50 %) at 107.5 ps + 250 n, clk_odd 125 ps later, clk1g t1g after every fourth clk_even edge
Vce cesrc 0 pulse(0 {vdd} 100p 15p 15p 110p 250p)
Rce cesrc clk_even 50
Vco cosrc 0 pulse(0 {vdd} 225p 15p 15p 110p 250p)
Rco cosrc clk_odd 50
Vc1 c1src 0 pulse(0 {vdd} {100p+2000p+t1g} 15p 15p 485p 1000p)
Rc1 c1src clk1g 50

* PRBS7 from all ones, the odd phase 29 bits further on
* even data, symbol n decided at clk_even edge n
Vpe pe 0 pwl(
+ 0 {vcm-od/2} 270p {vcm-od/2} 285p {vcm-od/2} 520p {vcm-od/2} 535p {vcm-od/2} 770p {vcm-od/2} 785p {vcm-od/2} 1020p {vcm-od/2} 1035p {vcm-od/2} 1270p {vcm-od/2} 1285p {vcm-od/2}
+ 1520p {vcm-od/2} 1535p {vcm+od/2} 1770p {vcm+od/2} 1785p {vcm-od/2} 2020p {vcm-od/2} 2035p {vcm-od/2} 2270p {vcm-od/2} 2285p {vcm-od/2} 2520p {vcm-od/2} 2535p {vcm-od/2} 2770p {vcm-od/2} 2785p {vcm-od/2}
+ 3020p {vcm-od/2} 3035p {vcm+od/2} 3270p {vcm+od/2} 3285p {vcm+od/2} 3520p {vcm+od/2} 3535p {vcm-od/2} 3770p {vcm-od/2} 3785p {vcm-od/2} 4020p {vcm-od/2} 4035p {vcm-od/2} 4270p {vcm-od/2} 4285p {vcm-od/2}
+ 4520p {vcm-od/2} 4535p {vcm+od/2} 4770p {vcm+od/2} 4785p {vcm-od/2} 5020p {vcm-od/2} 5035p {vcm+od/2} 5270p {vcm+od/2} 5285p {vcm-od/2} 5520p {vcm-od/2} 5535p {vcm-od/2} 5770p {vcm-od/2} 5785p {vcm-od/2}
+ 6020p {vcm-od/2} 6035p {vcm+od/2} 6270p {vcm+od/2} 6285p {vcm+od/2} 6520p {vcm+od/2} 6535p {vcm+od/2} 6770p {vcm+od/2} 6785p {vcm+od/2} 7020p {vcm+od/2} 7035p {vcm-od/2} 7270p {vcm-od/2} 7285p {vcm-od/2}
+ 7520p {vcm-od/2} 7535p {vcm+od/2} 7770p {vcm+od/2} 7785p {vcm-od/2} 8020p {vcm-od/2} 8035p {vcm-od/2} 8270p {vcm-od/2} 8285p {vcm-od/2} 8520p {vcm-od/2} 8535p {vcm+od/2} 8770p {vcm+od/2} 8785p {vcm-od/2}
+ 9020p {vcm-od/2} 9035p {vcm+od/2} 9270p {vcm+od/2} 9285p {vcm+od/2} 9520p {vcm+od/2} 9535p {vcm-od/2} 9770p {vcm-od/2} 9785p {vcm-od/2} 10020p {vcm-od/2} 10035p {vcm+od/2} 10270p {vcm+od/2} 10285p {vcm+od/2}
+ 10520p {vcm+od/2} 10535p {vcm+od/2} 10770p {vcm+od/2} 10785p {vcm-od/2} 11020p {vcm-od/2} 11035p {vcm+od/2} 11270p {vcm+od/2} 11285p {vcm-od/2} 11520p {vcm-od/2} 11535p {vcm+od/2} 11770p {vcm+od/2} 11785p {vcm-od/2}
+ 12020p {vcm-od/2} 12035p {vcm-od/2} 12270p {vcm-od/2} 12285p {vcm+od/2} 12520p {vcm+od/2} 12535p {vcm+od/2} 12770p {vcm+od/2} 12785p {vcm+od/2} 13020p {vcm+od/2} 13035p {vcm+od/2} 13270p {vcm+od/2} 13285p {vcm+od/2}
+ 13520p {vcm+od/2} 13535p {vcm-od/2} 13770p {vcm-od/2} 13785p {vcm+od/2} 14020p {vcm+od/2} 14035p {vcm-od/2} 14270p {vcm-od/2} 14285p {vcm-od/2} 14520p {vcm-od/2} 14535p {vcm-od/2} 14770p {vcm-od/2} 14785p {vcm-od/2}
+ 15020p {vcm-od/2} 15035p {vcm+od/2} 15270p {vcm+od/2} 15285p {vcm+od/2} 15520p {vcm+od/2} 15535p {vcm+od/2} 15770p {vcm+od/2} 15785p {vcm-od/2} 16020p {vcm-od/2} 16035p {vcm-od/2} 16270p {vcm-od/2} 16285p {vcm-od/2}
+ 16520p {vcm-od/2} 16535p {vcm+od/2} 16770p {vcm+od/2} 16785p {vcm-od/2} 17020p {vcm-od/2} 17035p {vcm-od/2} 17270p {vcm-od/2} 17285p {vcm+od/2} 17520p {vcm+od/2} 17535p {vcm-od/2} 17770p {vcm-od/2} 17785p {vcm-od/2})
Vne ne 0 pwl(
+ 0 {vcm+od/2} 270p {vcm+od/2} 285p {vcm+od/2} 520p {vcm+od/2} 535p {vcm+od/2} 770p {vcm+od/2} 785p {vcm+od/2} 1020p {vcm+od/2} 1035p {vcm+od/2} 1270p {vcm+od/2} 1285p {vcm+od/2}
+ 1520p {vcm+od/2} 1535p {vcm-od/2} 1770p {vcm-od/2} 1785p {vcm+od/2} 2020p {vcm+od/2} 2035p {vcm+od/2} 2270p {vcm+od/2} 2285p {vcm+od/2} 2520p {vcm+od/2} 2535p {vcm+od/2} 2770p {vcm+od/2} 2785p {vcm+od/2}
+ 3020p {vcm+od/2} 3035p {vcm-od/2} 3270p {vcm-od/2} 3285p {vcm-od/2} 3520p {vcm-od/2} 3535p {vcm+od/2} 3770p {vcm+od/2} 3785p {vcm+od/2} 4020p {vcm+od/2} 4035p {vcm+od/2} 4270p {vcm+od/2} 4285p {vcm+od/2}
+ 4520p {vcm+od/2} 4535p {vcm-od/2} 4770p {vcm-od/2} 4785p {vcm+od/2} 5020p {vcm+od/2} 5035p {vcm-od/2} 5270p {vcm-od/2} 5285p {vcm+od/2} 5520p {vcm+od/2} 5535p {vcm+od/2} 5770p {vcm+od/2} 5785p {vcm+od/2}
+ 6020p {vcm+od/2} 6035p {vcm-od/2} 6270p {vcm-od/2} 6285p {vcm-od/2} 6520p {vcm-od/2} 6535p {vcm-od/2} 6770p {vcm-od/2} 6785p {vcm-od/2} 7020p {vcm-od/2} 7035p {vcm+od/2} 7270p {vcm+od/2} 7285p {vcm+od/2}
+ 7520p {vcm+od/2} 7535p {vcm-od/2} 7770p {vcm-od/2} 7785p {vcm+od/2} 8020p {vcm+od/2} 8035p {vcm+od/2} 8270p {vcm+od/2} 8285p {vcm+od/2} 8520p {vcm+od/2} 8535p {vcm-od/2} 8770p {vcm-od/2} 8785p {vcm+od/2}
+ 9020p {vcm+od/2} 9035p {vcm-od/2} 9270p {vcm-od/2} 9285p {vcm-od/2} 9520p {vcm-od/2} 9535p {vcm+od/2} 9770p {vcm+od/2} 9785p {vcm+od/2} 10020p {vcm+od/2} 10035p {vcm-od/2} 10270p {vcm-od/2} 10285p {vcm-od/2}
+ 10520p {vcm-od/2} 10535p {vcm-od/2} 10770p {vcm-od/2} 10785p {vcm+od/2} 11020p {vcm+od/2} 11035p {vcm-od/2} 11270p {vcm-od/2} 11285p {vcm+od/2} 11520p {vcm+od/2} 11535p {vcm-od/2} 11770p {vcm-od/2} 11785p {vcm+od/2}
+ 12020p {vcm+od/2} 12035p {vcm+od/2} 12270p {vcm+od/2} 12285p {vcm-od/2} 12520p {vcm-od/2} 12535p {vcm-od/2} 12770p {vcm-od/2} 12785p {vcm-od/2} 13020p {vcm-od/2} 13035p {vcm-od/2} 13270p {vcm-od/2} 13285p {vcm-od/2}
+ 13520p {vcm-od/2} 13535p {vcm+od/2} 13770p {vcm+od/2} 13785p {vcm-od/2} 14020p {vcm-od/2} 14035p {vcm+od/2} 14270p {vcm+od/2} 14285p {vcm+od/2} 14520p {vcm+od/2} 14535p {vcm+od/2} 14770p {vcm+od/2} 14785p {vcm+od/2}
+ 15020p {vcm+od/2} 15035p {vcm-od/2} 15270p {vcm-od/2} 15285p {vcm-od/2} 15520p {vcm-od/2} 15535p {vcm-od/2} 15770p {vcm-od/2} 15785p {vcm+od/2} 16020p {vcm+od/2} 16035p {vcm+od/2} 16270p {vcm+od/2} 16285p {vcm+od/2}
+ 16520p {vcm+od/2} 16535p {vcm-od/2} 16770p {vcm-od/2} 16785p {vcm+od/2} 17020p {vcm+od/2} 17035p {vcm+od/2} 17270p {vcm+od/2} 17285p {vcm-od/2} 17520p {vcm-od/2} 17535p {vcm+od/2} 17770p {vcm+od/2} 17785p {vcm+od/2})
Rpe pe inpe {100*rfactor}
Rne ne inne {100*rfactor}

* odd data, symbol n decided at clk_odd edge n
Vpo po 0 pwl(
+ 0 {vcm-od/2} 395p {vcm-od/2} 410p {vcm+od/2} 645p {vcm+od/2} 660p {vcm-od/2} 895p {vcm-od/2} 910p {vcm-od/2} 1145p {vcm-od/2} 1160p {vcm-od/2} 1395p {vcm-od/2} 1410p {vcm+od/2}
+ 1645p {vcm+od/2} 1660p {vcm-od/2} 1895p {vcm-od/2} 1910p {vcm+od/2} 2145p {vcm+od/2} 2160p {vcm+od/2} 2395p {vcm+od/2} 2410p {vcm-od/2} 2645p {vcm-od/2} 2660p {vcm-od/2} 2895p {vcm-od/2} 2910p {vcm+od/2}
+ 3145p {vcm+od/2} 3160p {vcm+od/2} 3395p {vcm+od/2} 3410p {vcm+od/2} 3645p {vcm+od/2} 3660p {vcm-od/2} 3895p {vcm-od/2} 3910p {vcm+od/2} 4145p {vcm+od/2} 4160p {vcm-od/2} 4395p {vcm-od/2} 4410p {vcm+od/2}
+ 4645p {vcm+od/2} 4660p {vcm-od/2} 4895p {vcm-od/2} 4910p {vcm-od/2} 5145p {vcm-od/2} 5160p {vcm+od/2} 5395p {vcm+od/2} 5410p {vcm+od/2} 5645p {vcm+od/2} 5660p {vcm+od/2} 5895p {vcm+od/2} 5910p {vcm+od/2}
+ 6145p {vcm+od/2} 6160p {vcm+od/2} 6395p {vcm+od/2} 6410p {vcm-od/2} 6645p {vcm-od/2} 6660p {vcm+od/2} 6895p {vcm+od/2} 6910p {vcm-od/2} 7145p {vcm-od/2} 7160p {vcm-od/2} 7395p {vcm-od/2} 7410p {vcm-od/2}
+ 7645p {vcm-od/2} 7660p {vcm-od/2} 7895p {vcm-od/2} 7910p {vcm+od/2} 8145p {vcm+od/2} 8160p {vcm+od/2} 8395p {vcm+od/2} 8410p {vcm+od/2} 8645p {vcm+od/2} 8660p {vcm-od/2} 8895p {vcm-od/2} 8910p {vcm-od/2}
+ 9145p {vcm-od/2} 9160p {vcm-od/2} 9395p {vcm-od/2} 9410p {vcm+od/2} 9645p {vcm+od/2} 9660p {vcm-od/2} 9895p {vcm-od/2} 9910p {vcm-od/2} 10145p {vcm-od/2} 10160p {vcm+od/2} 10395p {vcm+od/2} 10410p {vcm-od/2}
+ 10645p {vcm-od/2} 10660p {vcm-od/2} 10895p {vcm-od/2} 10910p {vcm+od/2} 11145p {vcm+od/2} 11160p {vcm+od/2} 11395p {vcm+od/2} 11410p {vcm-od/2} 11645p {vcm-od/2} 11660p {vcm+od/2} 11895p {vcm+od/2} 11910p {vcm+od/2}
+ 12145p {vcm+od/2} 12160p {vcm-od/2} 12395p {vcm-od/2} 12410p {vcm+od/2} 12645p {vcm+od/2} 12660p {vcm-od/2} 12895p {vcm-od/2} 12910p {vcm+od/2} 13145p {vcm+od/2} 13160p {vcm+od/2} 13395p {vcm+od/2} 13410p {vcm-od/2}
+ 13645p {vcm-od/2} 13660p {vcm+od/2} 13895p {vcm+od/2} 13910p {vcm+od/2} 14145p {vcm+od/2} 14160p {vcm+od/2} 14395p {vcm+od/2} 14410p {vcm+od/2} 14645p {vcm+od/2} 14660p {vcm-od/2} 14895p {vcm-od/2} 14910p {vcm+od/2}
+ 15145p {vcm+od/2} 15160p {vcm+od/2} 15395p {vcm+od/2} 15410p {vcm-od/2} 15645p {vcm-od/2} 15660p {vcm-od/2} 15895p {vcm-od/2} 15910p {vcm-od/2} 16145p {vcm-od/2} 16160p {vcm+od/2} 16395p {vcm+od/2} 16410p {vcm+od/2}
+ 16645p {vcm+od/2} 16660p {vcm-od/2} 16895p {vcm-od/2} 16910p {vcm+od/2} 17145p {vcm+od/2} 17160p {vcm-od/2} 17395p {vcm-od/2} 17410p {vcm-od/2} 17645p {vcm-od/2} 17660p {vcm+od/2} 17895p {vcm+od/2} 17910p {vcm-od/2})
Vno no 0 pwl(
+ 0 {vcm+od/2} 395p {vcm+od/2} 410p {vcm-od/2} 645p {vcm-od/2} 660p {vcm+od/2} 895p {vcm+od/2} 910p {vcm+od/2} 1145p {vcm+od/2} 1160p {vcm+od/2} 1395p {vcm+od/2} 1410p {vcm-od/2}
+ 1645p {vcm-od/2} 1660p {vcm+od/2} 1895p {vcm+od/2} 1910p {vcm-od/2} 2145p {vcm-od/2} 2160p {vcm-od/2} 2395p {vcm-od/2} 2410p {vcm+od/2} 2645p {vcm+od/2} 2660p {vcm+od/2} 2895p {vcm+od/2} 2910p {vcm-od/2}
+ 3145p {vcm-od/2} 3160p {vcm-od/2} 3395p {vcm-od/2} 3410p {vcm-od/2} 3645p {vcm-od/2} 3660p {vcm+od/2} 3895p {vcm+od/2} 3910p {vcm-od/2} 4145p {vcm-od/2} 4160p {vcm+od/2} 4395p {vcm+od/2} 4410p {vcm-od/2}
+ 4645p {vcm-od/2} 4660p {vcm+od/2} 4895p {vcm+od/2} 4910p {vcm+od/2} 5145p {vcm+od/2} 5160p {vcm-od/2} 5395p {vcm-od/2} 5410p {vcm-od/2} 5645p {vcm-od/2} 5660p {vcm-od/2} 5895p {vcm-od/2} 5910p {vcm-od/2}
+ 6145p {vcm-od/2} 6160p {vcm-od/2} 6395p {vcm-od/2} 6410p {vcm+od/2} 6645p {vcm+od/2} 6660p {vcm-od/2} 6895p {vcm-od/2} 6910p {vcm+od/2} 7145p {vcm+od/2} 7160p {vcm+od/2} 7395p {vcm+od/2} 7410p {vcm+od/2}
+ 7645p {vcm+od/2} 7660p {vcm+od/2} 7895p {vcm+od/2} 7910p {vcm-od/2} 8145p {vcm-od/2} 8160p {vcm-od/2} 8395p {vcm-od/2} 8410p {vcm-od/2} 8645p {vcm-od/2} 8660p {vcm+od/2} 8895p {vcm+od/2} 8910p {vcm+od/2}
+ 9145p {vcm+od/2} 9160p {vcm+od/2} 9395p {vcm+od/2} 9410p {vcm-od/2} 9645p {vcm-od/2} 9660p {vcm+od/2} 9895p {vcm+od/2} 9910p {vcm+od/2} 10145p {vcm+od/2} 10160p {vcm-od/2} 10395p {vcm-od/2} 10410p {vcm+od/2}
+ 10645p {vcm+od/2} 10660p {vcm+od/2} 10895p {vcm+od/2} 10910p {vcm-od/2} 11145p {vcm-od/2} 11160p {vcm-od/2} 11395p {vcm-od/2} 11410p {vcm+od/2} 11645p {vcm+od/2} 11660p {vcm-od/2} 11895p {vcm-od/2} 11910p {vcm-od/2}
+ 12145p {vcm-od/2} 12160p {vcm+od/2} 12395p {vcm+od/2} 12410p {vcm-od/2} 12645p {vcm-od/2} 12660p {vcm+od/2} 12895p {vcm+od/2} 12910p {vcm-od/2} 13145p {vcm-od/2} 13160p {vcm-od/2} 13395p {vcm-od/2} 13410p {vcm+od/2}
+ 13645p {vcm+od/2} 13660p {vcm-od/2} 13895p {vcm-od/2} 13910p {vcm-od/2} 14145p {vcm-od/2} 14160p {vcm-od/2} 14395p {vcm-od/2} 14410p {vcm-od/2} 14645p {vcm-od/2} 14660p {vcm+od/2} 14895p {vcm+od/2} 14910p {vcm-od/2}
+ 15145p {vcm-od/2} 15160p {vcm-od/2} 15395p {vcm-od/2} 15410p {vcm+od/2} 15645p {vcm+od/2} 15660p {vcm+od/2} 15895p {vcm+od/2} 15910p {vcm+od/2} 16145p {vcm+od/2} 16160p {vcm-od/2} 16395p {vcm-od/2} 16410p {vcm-od/2}
+ 16645p {vcm-od/2} 16660p {vcm+od/2} 16895p {vcm+od/2} 16910p {vcm-od/2} 17145p {vcm-od/2} 17160p {vcm+od/2} 17395p {vcm+od/2} 17410p {vcm+od/2} 17645p {vcm+od/2} 17660p {vcm-od/2} 17895p {vcm-od/2} 17910p {vcm+od/2})
Rpo po inpo {100*rfactor}
Rno no inno {100*rfactor}

* even phase
Xse inpe inne clk_even de dbe vdd vss rx_slicer
Xle de dbe vdd vss dfe_load
Xde de clk_even clk1g qe0 qe1 qe2 qe3 vdd vss rx_deser4
Xwe0 qe0 vdd vss word_load
Xwe1 qe1 vdd vss word_load
Xwe2 qe2 vdd vss word_load
Xwe3 qe3 vdd vss word_load

* odd phase
Xso inpo inno clk_odd do dbo vdd vss rx_slicer
Xlo do dbo vdd vss dfe_load
Xdo do clk_odd clk1g qo0 qo1 qo2 qo3 vdd vss rx_deser4
Xwo0 qo0 vdd vss word_load
Xwo1 qo1 vdd vss word_load
Xwo2 qo2 vdd vss word_load
Xwo3 qo3 vdd vss word_load

.control
tran 1p 18.4n
let half = v(vdd)[0]/2
let lowlimit = 0.2*v(vdd)[0]
let highlimit = 0.8*v(vdd)[0]
compose be values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0
compose bo values 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0

* words: clk1g edge k follows clk_even edge 8 + 4k
let deser_errors = 0
let words = 0
let deser_setup_margin = 1
let deser_hold_margin = 1
let setup_events = 0
let hold_events = 0
let shift_delay_max = 0
let shift_delay_min = 1
let settle_even = vector(4)*0 - 1
let q_settle_max = -1
let settle_events = 0
let q_high_min = 1
let q_low_max = -1
let k = 0
while k lt 16
  let edge = 8 + 4*k
  let te = 107.5e-12 + 250e-12*edge
  meas tran t1 when v(clk1g)=$&half rise=1 td=$&te
  * q must hold from 60 ps after clk1g rises to its falling edge: check the extremes over that window
  let wstart = t1 + 60e-12
  let wstop = t1 + 490e-12
  let wsettle = t1 - 250e-12
  let j = 0
  while j lt 4
    * settling of q around the clk1g rise, negative when q is settled before it
    let expected = be[edge - 4 + j]
    let qmin = 0.5
    let qmax = 0.5
    meas tran qmin min v(qe$&j) from=$&wstart to=$&wstop
    meas tran qmax max v(qe$&j) from=$&wstart to=$&wstop
    let unknown = ((qmin gt lowlimit) and (qmin lt highlimit)) or ((qmax gt lowlimit) and (qmax lt highlimit))
    let wrong = ((qmin gt half) ne expected) or ((qmax gt half) ne expected)
    let deser_errors = deser_errors + (unknown or wrong)
    if expected
      if qmin lt q_high_min
        let q_high_min = qmin
      end
    else
      if qmax gt q_low_max
        let q_low_max = qmax
      end
    end
    let tq = 0
    meas tran tq when v(qe$&j)=$&half cross=1 td=$&wsettle
    let delay = tq - t1
    if (tq gt wsettle) and (delay lt 300e-12)
      let settle_events = settle_events + 1
      if delay gt q_settle_max
        let q_settle_max = delay
      end
      if delay gt settle_even[j]
        let settle_even[$&j] = delay
      end
    end
    let expected = bo[edge - 5 + j]
    let qmin = 0.5
    let qmax = 0.5
    meas tran qmin min v(qo$&j) from=$&wstart to=$&wstop
    meas tran qmax max v(qo$&j) from=$&wstart to=$&wstop
    let unknown = ((qmin gt lowlimit) and (qmin lt highlimit)) or ((qmax gt lowlimit) and (qmax lt highlimit))
    let wrong = ((qmin gt half) ne expected) or ((qmax gt half) ne expected)
    let deser_errors = deser_errors + (unknown or wrong)
    if expected
      if qmin lt q_high_min
        let q_high_min = qmin
      end
    else
      if qmax gt q_low_max
        let q_low_max = qmax
      end
    end
    let tq = 0
    meas tran tq when v(qo$&j)=$&half cross=1 td=$&wsettle
    let delay = tq - t1
    if (tq gt wsettle) and (delay lt 300e-12)
      let settle_events = settle_events + 1
      if delay gt q_settle_max
        let q_settle_max = delay
      end
    end
    let j = j + 1
  end

  * setup: even shift register change before clk1g, hold: odd change after it
  let tstart = te - 5e-12
  let tce = 0
  meas tran tce when v(clk_even)=$&half rise=1 td=$&tstart
  let tco = 0
  meas tran tco when v(clk_odd)=$&half rise=1 td=$&t1
  foreach node xde.s1 xde.s2 xde.s3 xde.s4
    let tx = 0
    meas tran tx when v($node)=$&half cross=1 td=$&tstart
    let delay = tx - tce
    if (delay gt 0) and (delay lt 120e-12)
      let setup_events = setup_events + 1
      if (t1 - tx) lt deser_setup_margin
        let deser_setup_margin = t1 - tx
      end
      if delay gt shift_delay_max
        let shift_delay_max = delay
      end
    end
  end
  foreach node xdo.s1 xdo.s2 xdo.s3 xdo.s4
    let tx = 0
    meas tran tx when v($node)=$&half cross=1 td=$&t1
    let delay = tx - tco
    if (delay gt 0) and (delay lt 120e-12)
      let hold_events = hold_events + 1
      if (tx - t1) lt deser_hold_margin
        let deser_hold_margin = tx - t1
      end
      if delay lt shift_delay_min
        let shift_delay_min = delay
      end
    end
  end
  let words = words + 1
  let k = k + 1
end

* a margin with no transition behind it is not a measurement
if setup_events eq 0
  let deser_setup_margin = -1
end
if hold_events eq 0
  let deser_hold_margin = -1
end
if settle_events eq 0
  let q_settle_max = 1
end
let clk1g_to_q0 = settle_even[0]
let clk1g_to_q1 = settle_even[1]
let clk1g_to_q2 = settle_even[2]
let clk1g_to_q3 = settle_even[3]
echo "deser_words = $&words"
echo "deser_errors = $&deser_errors"
echo "deser_setup_margin = $&deser_setup_margin"
echo "deser_hold_margin = $&deser_hold_margin"
echo "deser_setup_events = $&setup_events"
echo "deser_hold_events = $&hold_events"
echo "shift_delay_max = $&shift_delay_max"
echo "shift_delay_min = $&shift_delay_min"
echo "clk1g_to_q0 = $&clk1g_to_q0"
echo "clk1g_to_q1 = $&clk1g_to_q1"
echo "clk1g_to_q2 = $&clk1g_to_q2"
echo "clk1g_to_q3 = $&clk1g_to_q3"
echo "q_settle_max = $&q_settle_max"
echo "q_high_min = $&q_high_min"
echo "q_low_max = $&q_low_max"
echo "settle_events = $&settle_events"
.endc
.end
