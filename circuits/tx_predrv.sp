* tx_predrv: predriver with output enable for one driver segment
.subckt tx_predrv in oe pu_n pd vddq vss
* input and enable inverters
Nin_p in_n in vddq vddq pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ 7 fins of input load; the MSB serialiser drives two predrivers
Nin_n in_n in vss vss nmos_lvt l=20n nfin=3 asej=2.19e-15 adej=2.19e-15 psej=1.62e-07 pdej=1.62e-07
Noe_p oe_n oe vddq vddq pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ enable is static
Noe_n oe_n oe vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ enable is static
* pull-up gate: nor then inverter
Nnor_pe nor_mid oe_n vddq vddq pmos_lvt l=20n nfin=10 asej=7.3e-15 adej=7.3e-15 psej=5.4e-07 pdej=5.4e-07
Nnor_pi up in_n nor_mid vddq pmos_lvt l=20n nfin=10 asej=7.3e-15 adej=7.3e-15 psej=5.4e-07 pdej=5.4e-07
Nnor_ni up in_n vss vss nmos_lvt l=20n nfin=6 asej=4.38e-15 adej=4.38e-15 psej=3.24e-07 pdej=3.24e-07 $ pull-up turns off as the pull-down turns on: an undriven gap lets the far-end termination lift the pad
Nnor_ne up oe_n vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ holds up low while disabled
Npu_p pu_n up vddq vddq pmos_lvt l=20n nfin=40 asej=2.92e-14 adej=2.92e-14 psej=2.16e-06 pdej=2.16e-06 $ pull-up turn-off, 15 ps at ss into 350 fins
Npu_n pu_n up vss vss nmos_lvt l=20n nfin=32 asej=2.336e-14 adej=2.336e-14 psej=1.728e-06 pdej=1.728e-06 $ pull-up turn-on, 18 ps at ss (20-80 %)
* pull-down gate: nand then inverter
Nnand_pi down_n in_n vddq vddq pmos_lvt l=20n nfin=6 asej=4.38e-15 adej=4.38e-15 psej=3.24e-07 pdej=3.24e-07 $ pull-down turns off as the pull-up turns on, same reason
Nnand_pe down_n oe vddq vddq pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ holds down_n high while disabled
Nnand_ni down_n in_n nand_mid vss nmos_lvt l=20n nfin=10 asej=7.3e-15 adej=7.3e-15 psej=5.4e-07 pdej=5.4e-07 $ series pair
Nnand_ne nand_mid oe vss vss nmos_lvt l=20n nfin=10 asej=7.3e-15 adej=7.3e-15 psej=5.4e-07 pdej=5.4e-07
Npd_p pd down_n vddq vddq pmos_lvt l=20n nfin=32 asej=2.336e-14 adej=2.336e-14 psej=1.728e-06 pdej=1.728e-06 $ pull-down turn-on, 16 ps at ss (20-80 %)
Npd_n pd down_n vss vss nmos_lvt l=20n nfin=32 asej=2.336e-14 adej=2.336e-14 psej=1.728e-06 pdej=1.728e-06 $ pull-down turn-off, 12 ps at ss into 320 fins
* wire loads
Cw_in_n in_n vss {0.15f*cfactor}
Cw_oe_n oe_n vss {0.15f*cfactor}
Cw_nor_mid nor_mid vss {0.15f*cfactor}
Cw_up up vss {0.15f*cfactor}
Cw_nand_mid nand_mid vss {0.15f*cfactor}
Cw_down_n down_n vss {0.15f*cfactor}
Cw_pu_n pu_n vss {0.15f*cfactor}
Cw_pd pd vss {0.15f*cfactor}
.ends
