* rx_term: 48 ohm pad termination to vddq with enable
.subckt rx_term pad en vddq vss

* enable inverter
Nenp enb en vddq vddq pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ en is static, a small inverter is enough
Nenn enb en vss vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07

* switch and resistor
Nsw mid enb vddq vddq pmos_lvt l=20n nfin=4 m=480 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ 1920 fins, 3.8 ohm at tt and pad 0.35 V, 8 % of 48 ohm
Rterm pad mid {44.2*rfactor}

* wire loads
Cw_enb enb vss {0.15f*cfactor}
Cw_mid mid vss {0.15f*cfactor}
.ends
