* tx_ser4: four quarter-rate bits to one 8 GBd stream
.subckt tx_ser4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 q vdd vss

* Each latch is a pass gate into a storage node that a weak keeper holds while the gate is off,
* so no latch node floats in any clock state.

* bit 0: ck90 latch
Nd0_90_tn d0 ck90 d0_90_s vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins on each clock, the load that tx_clkbuf is sized for
Nd0_90_tp d0 ck270 d0_90_s vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd0_90_n d0_90 d0_90_s vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd0_90_p d0_90 d0_90_s vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd0_90_kn d0_90_s d0_90 vss vss nmos_sram l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ one-fin sram keeper: a write through the pass gate still reaches 0.18 and 0.68 vdd at ss
Nd0_90_kp d0_90_s d0_90 vdd vdd pmos_sram l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nd0_hold_p d0_hold d0_90 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ restores the polarity
Nd0_hold_n d0_hold d0_90 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07

* bit 1: ck90 then ck180
Nd1_90_tn d1 ck90 d1_90_s vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd1_90_tp d1 ck270 d1_90_s vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd1_90_n d1_90 d1_90_s vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd1_90_p d1_90 d1_90_s vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd1_90_kn d1_90_s d1_90 vss vss nmos_sram l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nd1_90_kp d1_90_s d1_90 vdd vdd pmos_sram l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nd1_180_tn d1_90 ck180 d1_180_s vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd1_180_tp d1_90 ck0 d1_180_s vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd1_180_n d1_180 d1_180_s vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd1_180_p d1_180 d1_180_s vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd1_180_kn d1_180_s d1_180 vss vss nmos_sram l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nd1_180_kp d1_180_s d1_180 vdd vdd pmos_sram l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08

* bit 2: ck90 then ck270
Nd2_90_tn d2 ck90 d2_90_s vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd2_90_tp d2 ck270 d2_90_s vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd2_90_n d2_90 d2_90_s vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd2_90_p d2_90 d2_90_s vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd2_90_kn d2_90_s d2_90 vss vss nmos_sram l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nd2_90_kp d2_90_s d2_90 vdd vdd pmos_sram l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nd2_270_tn d2_90 ck270 d2_270_s vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd2_270_tp d2_90 ck90 d2_270_s vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd2_270_n d2_270 d2_270_s vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd2_270_p d2_270 d2_270_s vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd2_270_kn d2_270_s d2_270 vss vss nmos_sram l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nd2_270_kp d2_270_s d2_270 vdd vdd pmos_sram l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08

* bit 3: ck90, ck180, ck0
Nd3_90_tn d3 ck90 d3_90_s vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd3_90_tp d3 ck270 d3_90_s vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd3_90_n d3_90 d3_90_s vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd3_90_p d3_90 d3_90_s vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd3_90_kn d3_90_s d3_90 vss vss nmos_sram l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nd3_90_kp d3_90_s d3_90 vdd vdd pmos_sram l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nd3_180_tn d3_90 ck180 d3_180_s vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd3_180_tp d3_90 ck0 d3_180_s vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd3_180_n d3_180 d3_180_s vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd3_180_p d3_180 d3_180_s vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd3_180_kn d3_180_s d3_180 vss vss nmos_sram l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nd3_180_kp d3_180_s d3_180 vdd vdd pmos_sram l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nd3_0_tn d3_180 ck0 d3_0_s vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd3_0_tp d3_180 ck180 d3_0_s vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd3_0_n d3_0 d3_0_s vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd3_0_p d3_0 d3_0_s vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nd3_0_kn d3_0_s d3_0 vss vss nmos_sram l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nd3_0_kp d3_0_s d3_0 vdd vdd pmos_sram l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nd3_hold_p d3_hold d3_0 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ restores the polarity
Nd3_hold_n d3_hold d3_0 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07

* output mux: bit i while ck(90i) is high and ck(90i+90) is low
* The clock that ends the slot sits next to q_n, so the bit's own latch can reopen as the slot closes.
Nslot0_n1 q_n ck270 slot0_n1 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ nfin=2 keeps each phase at four mux gates; q_n settles well inside a slot at ss
Nslot0_n2 slot0_n1 ck0 slot0_n2 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot0_n3 slot0_n2 d0_hold vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot0_p1 q_n ck90 slot0_p1 vdd pmos_slvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ slvt, so that q_n rises through three in series as fast as it falls through the lvt NMOS
Nslot0_p2 slot0_p1 ck180 slot0_p2 vdd pmos_slvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot0_p3 slot0_p2 d0_hold vdd vdd pmos_slvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot1_n1 q_n ck0 slot1_n1 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot1_n2 slot1_n1 ck90 slot1_n2 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot1_n3 slot1_n2 d1_180 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot1_p1 q_n ck180 slot1_p1 vdd pmos_slvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot1_p2 slot1_p1 ck270 slot1_p2 vdd pmos_slvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot1_p3 slot1_p2 d1_180 vdd vdd pmos_slvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot2_n1 q_n ck90 slot2_n1 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot2_n2 slot2_n1 ck180 slot2_n2 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot2_n3 slot2_n2 d2_270 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot2_p1 q_n ck270 slot2_p1 vdd pmos_slvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot2_p2 slot2_p1 ck0 slot2_p2 vdd pmos_slvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot2_p3 slot2_p2 d2_270 vdd vdd pmos_slvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot3_n1 q_n ck180 slot3_n1 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot3_n2 slot3_n1 ck270 slot3_n2 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot3_n3 slot3_n2 d3_hold vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot3_p1 q_n ck0 slot3_p1 vdd pmos_slvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot3_p2 slot3_p1 ck90 slot3_p2 vdd pmos_slvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nslot3_p3 slot3_p2 d3_hold vdd vdd pmos_slvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07

* output
Nq_p q q_n vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ into two predrivers, 17 ps rise at ss
Nq_n q q_n vss vss nmos_slvt l=20n nfin=3 asej=2.19e-15 adej=2.19e-15 psej=1.62e-07 pdej=1.62e-07 $ three slvt fins match the fall to the rise at q within 4 ps at tt, ss and ff

* wire loads
Cw_d0_90_s d0_90_s vss {0.15f*cfactor}
Cw_d0_90 d0_90 vss {0.15f*cfactor}
Cw_d0_hold d0_hold vss {0.15f*cfactor}
Cw_d1_90_s d1_90_s vss {0.15f*cfactor}
Cw_d1_90 d1_90 vss {0.15f*cfactor}
Cw_d1_180_s d1_180_s vss {0.15f*cfactor}
Cw_d1_180 d1_180 vss {0.15f*cfactor}
Cw_d2_90_s d2_90_s vss {0.15f*cfactor}
Cw_d2_90 d2_90 vss {0.15f*cfactor}
Cw_d2_270_s d2_270_s vss {0.15f*cfactor}
Cw_d2_270 d2_270 vss {0.15f*cfactor}
Cw_d3_90_s d3_90_s vss {0.15f*cfactor}
Cw_d3_90 d3_90 vss {0.15f*cfactor}
Cw_d3_180_s d3_180_s vss {0.15f*cfactor}
Cw_d3_180 d3_180 vss {0.15f*cfactor}
Cw_d3_0_s d3_0_s vss {0.15f*cfactor}
Cw_d3_0 d3_0 vss {0.15f*cfactor}
Cw_d3_hold d3_hold vss {0.15f*cfactor}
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
