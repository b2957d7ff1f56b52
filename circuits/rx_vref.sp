* rx_vref: 8-bit R-2R reference ratiometric to vddq
.subckt rx_vref c0 c1 c2 c3 c4 c5 c6 c7 vref vddq vss

* code buffers
Nbufp0 codeb0 c0 vddq vddq pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nbufn0 codeb0 c0 vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nbufp1 codeb1 c1 vddq vddq pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nbufn1 codeb1 c1 vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nbufp2 codeb2 c2 vddq vddq pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nbufn2 codeb2 c2 vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nbufp3 codeb3 c3 vddq vddq pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nbufn3 codeb3 c3 vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nbufp4 codeb4 c4 vddq vddq pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nbufn4 codeb4 c4 vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nbufp5 codeb5 c5 vddq vddq pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nbufn5 codeb5 c5 vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nbufp6 codeb6 c6 vddq vddq pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nbufn6 codeb6 c6 vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nbufp7 codeb7 c7 vddq vddq pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nbufn7 codeb7 c7 vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08

* leg drivers
* Pull-up and pull-down are sized for 0.6 kohm each at tt, and the legs are 0.6 kohm short to match.
* Their mismatch over corners sets the major-carry step, so keep them 300 times below the leg.
Nlegp0 leg0 codeb0 vddq vddq pmos_lvt l=20n nfin=12 asej=8.76e-15 adej=8.76e-15 psej=6.48e-07 pdej=6.48e-07 $ 0.6 kohm at tt
Nlegn0 leg0 codeb0 vss vss nmos_lvt l=20n nfin=9 asej=6.57e-15 adej=6.57e-15 psej=4.86e-07 pdej=4.86e-07 $ 0.6 kohm at tt
Nlegp1 leg1 codeb1 vddq vddq pmos_lvt l=20n nfin=12 asej=8.76e-15 adej=8.76e-15 psej=6.48e-07 pdej=6.48e-07
Nlegn1 leg1 codeb1 vss vss nmos_lvt l=20n nfin=9 asej=6.57e-15 adej=6.57e-15 psej=4.86e-07 pdej=4.86e-07
Nlegp2 leg2 codeb2 vddq vddq pmos_lvt l=20n nfin=12 asej=8.76e-15 adej=8.76e-15 psej=6.48e-07 pdej=6.48e-07
Nlegn2 leg2 codeb2 vss vss nmos_lvt l=20n nfin=9 asej=6.57e-15 adej=6.57e-15 psej=4.86e-07 pdej=4.86e-07
Nlegp3 leg3 codeb3 vddq vddq pmos_lvt l=20n nfin=12 asej=8.76e-15 adej=8.76e-15 psej=6.48e-07 pdej=6.48e-07
Nlegn3 leg3 codeb3 vss vss nmos_lvt l=20n nfin=9 asej=6.57e-15 adej=6.57e-15 psej=4.86e-07 pdej=4.86e-07
Nlegp4 leg4 codeb4 vddq vddq pmos_lvt l=20n nfin=12 asej=8.76e-15 adej=8.76e-15 psej=6.48e-07 pdej=6.48e-07
Nlegn4 leg4 codeb4 vss vss nmos_lvt l=20n nfin=9 asej=6.57e-15 adej=6.57e-15 psej=4.86e-07 pdej=4.86e-07
Nlegp5 leg5 codeb5 vddq vddq pmos_lvt l=20n nfin=12 asej=8.76e-15 adej=8.76e-15 psej=6.48e-07 pdej=6.48e-07
Nlegn5 leg5 codeb5 vss vss nmos_lvt l=20n nfin=9 asej=6.57e-15 adej=6.57e-15 psej=4.86e-07 pdej=4.86e-07
Nlegp6 leg6 codeb6 vddq vddq pmos_lvt l=20n nfin=12 asej=8.76e-15 adej=8.76e-15 psej=6.48e-07 pdej=6.48e-07
Nlegn6 leg6 codeb6 vss vss nmos_lvt l=20n nfin=9 asej=6.57e-15 adej=6.57e-15 psej=4.86e-07 pdej=4.86e-07
Nlegp7 leg7 codeb7 vddq vddq pmos_lvt l=20n nfin=12 asej=8.76e-15 adej=8.76e-15 psej=6.48e-07 pdej=6.48e-07
Nlegn7 leg7 codeb7 vss vss nmos_lvt l=20n nfin=9 asej=6.57e-15 adej=6.57e-15 psej=4.86e-07 pdej=4.86e-07

* ladder, 100 kohm unit
Rterm ladder0 vss {200k*rfactor}
Rleg0 leg0 ladder0 {199.4k*rfactor}
Rleg1 leg1 ladder1 {199.4k*rfactor}
Rleg2 leg2 ladder2 {199.4k*rfactor}
Rleg3 leg3 ladder3 {199.4k*rfactor}
Rleg4 leg4 ladder4 {199.4k*rfactor}
Rleg5 leg5 ladder5 {199.4k*rfactor}
Rleg6 leg6 ladder6 {199.4k*rfactor}
Rleg7 leg7 vref {199.4k*rfactor}
Rseries0 ladder0 ladder1 {100k*rfactor}
Rseries1 ladder1 ladder2 {100k*rfactor}
Rseries2 ladder2 ladder3 {100k*rfactor}
Rseries3 ladder3 ladder4 {100k*rfactor}
Rseries4 ladder4 ladder5 {100k*rfactor}
Rseries5 ladder5 ladder6 {100k*rfactor}
Rseries6 ladder6 vref {100k*rfactor}

* offset and span
* With the ladder's 100 kohm source these set vref = vddq*(0.5703 + 0.36*code/256), 0.984 mV a step at 0.70 V.
Rtop vddq vref {63.125k*rfactor}
Rbottom vref vss {516.5k*rfactor}
Cdecouple vref vss {1p*cfactor} $ 36 ns with the 36 kohm source, keeps the preamp kickback of a one-level step below 0.3 mV

* wire loads
Cw_codeb0 codeb0 vss {0.15f*cfactor}
Cw_codeb1 codeb1 vss {0.15f*cfactor}
Cw_codeb2 codeb2 vss {0.15f*cfactor}
Cw_codeb3 codeb3 vss {0.15f*cfactor}
Cw_codeb4 codeb4 vss {0.15f*cfactor}
Cw_codeb5 codeb5 vss {0.15f*cfactor}
Cw_codeb6 codeb6 vss {0.15f*cfactor}
Cw_codeb7 codeb7 vss {0.15f*cfactor}
Cw_leg0 leg0 vss {0.15f*cfactor}
Cw_leg1 leg1 vss {0.15f*cfactor}
Cw_leg2 leg2 vss {0.15f*cfactor}
Cw_leg3 leg3 vss {0.15f*cfactor}
Cw_leg4 leg4 vss {0.15f*cfactor}
Cw_leg5 leg5 vss {0.15f*cfactor}
Cw_leg6 leg6 vss {0.15f*cfactor}
Cw_leg7 leg7 vss {0.15f*cfactor}
Cw_ladder0 ladder0 vss {0.15f*cfactor}
Cw_ladder1 ladder1 vss {0.15f*cfactor}
Cw_ladder2 ladder2 vss {0.15f*cfactor}
Cw_ladder3 ladder3 vss {0.15f*cfactor}
Cw_ladder4 ladder4 vss {0.15f*cfactor}
Cw_ladder5 ladder5 vss {0.15f*cfactor}
Cw_ladder6 ladder6 vss {0.15f*cfactor}
Cw_vref vref vss {0.15f*cfactor}
.ends
