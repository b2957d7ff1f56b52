* tx_clkbuf: quarter-rate phase buffers
.subckt tx_clkbuf ck0_in ck90_in ck180_in ck270_in ck0 ck90 ck180 ck270 vdd vss

* phase 0
Nck0_p1 ck0_n ck0_in vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ small first stage keeps the load on the phase source at 4 fins
Nck0_n1 ck0_n ck0_in vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nck0_p2 ck0 ck0_n vdd vdd pmos_lvt l=20n nfin=5 asej=3.65e-15 adej=3.65e-15 psej=2.7e-07 pdej=2.7e-07 $ 9 ps edges at ss into two serialisers
Nck0_n2 ck0 ck0_n vss vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07

* phase 90
Nck90_p1 ck90_n ck90_in vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nck90_n1 ck90_n ck90_in vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nck90_p2 ck90 ck90_n vdd vdd pmos_lvt l=20n nfin=5 asej=3.65e-15 adej=3.65e-15 psej=2.7e-07 pdej=2.7e-07
Nck90_n2 ck90 ck90_n vss vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07

* phase 180
Nck180_p1 ck180_n ck180_in vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nck180_n1 ck180_n ck180_in vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nck180_p2 ck180 ck180_n vdd vdd pmos_lvt l=20n nfin=5 asej=3.65e-15 adej=3.65e-15 psej=2.7e-07 pdej=2.7e-07
Nck180_n2 ck180 ck180_n vss vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07

* phase 270
Nck270_p1 ck270_n ck270_in vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nck270_n1 ck270_n ck270_in vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nck270_p2 ck270 ck270_n vdd vdd pmos_lvt l=20n nfin=5 asej=3.65e-15 adej=3.65e-15 psej=2.7e-07 pdej=2.7e-07
Nck270_n2 ck270 ck270_n vss vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07

* wire loads
Cw_ck0_n ck0_n vss {0.15f*cfactor}
Cw_ck90_n ck90_n vss {0.15f*cfactor}
Cw_ck180_n ck180_n vss {0.15f*cfactor}
Cw_ck270_n ck270_n vss {0.15f*cfactor}
Cw_ck0 ck0 vss {0.15f*cfactor}
Cw_ck90 ck90 vss {0.15f*cfactor}
Cw_ck180 ck180 vss {0.15f*cfactor}
Cw_ck270 ck270 vss {0.15f*cfactor}
.ends
