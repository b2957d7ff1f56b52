* tx_driver: one 144 ohm segment of the pseudo-open-drain driver
.subckt tx_driver pu_n pd pad vddq vss
* output transistors
Npu inner pu_n vddq vddq pmos_lvt l=20n nfin=350 asej=2.555e-13 adej=2.555e-13 psej=1.89e-05 pdej=1.89e-05 $ 20.8 ohm at level 1, tt (14 %); 31 ohm at ss, 9 % above the pull-down, evens the steps at ss
Npd inner pd vss vss nmos_rvt l=20n nfin=320 asej=2.336e-13 adej=2.336e-13 psej=1.728e-05 pdej=1.728e-05 $ 19.7 ohm at level 2, tt (14 %), 28.8 ohm at ss; rvt keeps the leakage with oe low near 0.16 uA at ss
* series resistor
Rseries inner pad {124*rfactor} $ with the transistor, 144 ohm at tt
* wire loads
Cw_inner inner vss {0.15f*cfactor}
Cw_pad pad vss {0.15f*cfactor}
.ends
