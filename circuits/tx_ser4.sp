* tx_ser4: four quarter-rate bits to one 8 GBd stream
.subckt tx_ser4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 q vdd vss

* bit 0: ck90 latch
Nd0_90_nc d0_90 ck90 d0_90_ns vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ nfin=1 here gave a NaN operating point in ngspice; nfin=2 holds the node through 250 ps at 105 C
Nd0_90_nd d0_90_ns d0 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd0_90_pc d0_90 ck270 d0_90_ps vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd0_90_pd d0_90_ps d0 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd0_hold_p d0_hold d0_90 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ restores the level and the polarity
Nd0_hold_n d0_hold d0_90 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07

* bit 1: ck90 then ck180
Nd1_90_nc d1_90 ck90 d1_90_ns vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ same as the bit 0 latch
Nd1_90_nd d1_90_ns d1 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd1_90_pc d1_90 ck270 d1_90_ps vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd1_90_pd d1_90_ps d1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd1_180_nc d1_180 ck180 d1_180_ns vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd1_180_nd d1_180_ns d1_90 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd1_180_pc d1_180 ck0 d1_180_ps vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd1_180_pd d1_180_ps d1_90 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07

* bit 2: ck90 then ck270
Nd2_90_nc d2_90 ck90 d2_90_ns vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd2_90_nd d2_90_ns d2 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd2_90_pc d2_90 ck270 d2_90_ps vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd2_90_pd d2_90_ps d2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd2_270_nc d2_270 ck270 d2_270_ns vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd2_270_nd d2_270_ns d2_90 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd2_270_pc d2_270 ck90 d2_270_ps vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd2_270_pd d2_270_ps d2_90 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07

* bit 3: ck90 pass gate, ck180, ck0
Nd3_90_n d3 ck90 d3_90 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ a pass gate is enough: the ck180 latch behind it is opaque whenever it opens
Nd3_90_p d3 ck270 d3_90 vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd3_180_nc d3_180 ck180 d3_180_ns vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd3_180_nd d3_180_ns d3_90 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd3_180_pc d3_180 ck0 d3_180_ps vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd3_180_pd d3_180_ps d3_90 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd3_0_nc d3_0 ck0 d3_0_ns vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd3_0_nd d3_0_ns d3_180 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd3_0_pc d3_0 ck180 d3_0_ps vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd3_0_pd d3_0_ps d3_180 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07

* output mux: bit i while ck(90i) is high and ck(90i+90) is low
* The clock that ends the slot sits next to q_n, so the bit's own latch can reopen as the slot closes.
Nslot0_n1 q_n ck270 slot0_n1 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ nfin=2 keeps each phase at four mux gates; q_n settles well inside a slot at ss
Nslot0_n2 slot0_n1 ck0 slot0_n2 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot0_n3 slot0_n2 d0_hold vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot0_p1 q_n ck90 slot0_p1 vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot0_p2 slot0_p1 ck180 slot0_p2 vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot0_p3 slot0_p2 d0_hold vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot1_n1 q_n ck0 slot1_n1 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot1_n2 slot1_n1 ck90 slot1_n2 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot1_n3 slot1_n2 d1_180 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot1_p1 q_n ck180 slot1_p1 vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot1_p2 slot1_p1 ck270 slot1_p2 vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot1_p3 slot1_p2 d1_180 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot2_n1 q_n ck90 slot2_n1 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot2_n2 slot2_n1 ck180 slot2_n2 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot2_n3 slot2_n2 d2_270 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot2_p1 q_n ck270 slot2_p1 vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot2_p2 slot2_p1 ck0 slot2_p2 vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot2_p3 slot2_p2 d2_270 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot3_n1 q_n ck180 slot3_n1 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot3_n2 slot3_n1 ck270 slot3_n2 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot3_n3 slot3_n2 d3_0 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot3_p1 q_n ck0 slot3_p1 vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot3_p2 slot3_p1 ck90 slot3_p2 vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot3_p3 slot3_p2 d3_0 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07

* output
Nq_p q q_n vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ into two predrivers, 19 ps edges at ss
Nq_n q q_n vss vss nmos_lvt l=20n nfin=3 asej=2.19e-15 adej=2.19e-15 psej=1.62e-07 pdej=1.62e-07

* wire loads
Cw_d0_90_ns d0_90_ns vss {0.15f*cfactor}
Cw_d0_90_ps d0_90_ps vss {0.15f*cfactor}
Cw_d0_90 d0_90 vss {0.15f*cfactor}
Cw_d0_hold d0_hold vss {0.15f*cfactor}
Cw_d1_90_ns d1_90_ns vss {0.15f*cfactor}
Cw_d1_90_ps d1_90_ps vss {0.15f*cfactor}
Cw_d1_90 d1_90 vss {0.15f*cfactor}
Cw_d1_180_ns d1_180_ns vss {0.15f*cfactor}
Cw_d1_180_ps d1_180_ps vss {0.15f*cfactor}
Cw_d1_180 d1_180 vss {0.15f*cfactor}
Cw_d2_90_ns d2_90_ns vss {0.15f*cfactor}
Cw_d2_90_ps d2_90_ps vss {0.15f*cfactor}
Cw_d2_90 d2_90 vss {0.15f*cfactor}
Cw_d2_270_ns d2_270_ns vss {0.15f*cfactor}
Cw_d2_270_ps d2_270_ps vss {0.15f*cfactor}
Cw_d2_270 d2_270 vss {0.15f*cfactor}
Cw_d3_90 d3_90 vss {0.15f*cfactor}
Cw_d3_180_ns d3_180_ns vss {0.15f*cfactor}
Cw_d3_180_ps d3_180_ps vss {0.15f*cfactor}
Cw_d3_180 d3_180 vss {0.15f*cfactor}
Cw_d3_0_ns d3_0_ns vss {0.15f*cfactor}
Cw_d3_0_ps d3_0_ps vss {0.15f*cfactor}
Cw_d3_0 d3_0 vss {0.15f*cfactor}
Cw_slot0_n1 slot0_n1 vss {0.15f*cfactor}
Cw_slot0_n2 slot0_n2 vss {0.15f*cfactor}
Cw_slot0_p1 slot0_p1 vss {0.15f*cfactor}
Cw_slot0_p2 slot0_p2 vss {0.15f*cfactor}
Cw_slot1_n1 slot1_n1 vss {0.15f*cfactor}
Cw_slot1_n2 slot1_n2 vss {0.15f*cfactor}
Cw_slot1_p1 slot1_p1 vss {0.15f*cfactor}
Cw_slot1_p2 slot1_p2 vss {0.15f*cfactor}
Cw_slot2_n1 slot2_n1 vss {0.15f*cfactor}
Cw_slot2_n2 slot2_n2 vss {0.15f*cfactor}
Cw_slot2_p1 slot2_p1 vss {0.15f*cfactor}
Cw_slot2_p2 slot2_p2 vss {0.15f*cfactor}
Cw_slot3_n1 slot3_n1 vss {0.15f*cfactor}
Cw_slot3_n2 slot3_n2 vss {0.15f*cfactor}
Cw_slot3_p1 slot3_p1 vss {0.15f*cfactor}
Cw_slot3_p2 slot3_p2 vss {0.15f*cfactor}
Cw_q_n q_n vss {0.15f*cfactor}
Cw_q q vss {0.15f*cfactor}
.ends
