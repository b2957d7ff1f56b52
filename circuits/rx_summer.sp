* rx_summer: current-steering summer with threshold, trim and DFE currents
.subckt rx_summer inp inn outp outn t0 t1 t2 t3 t4 t5 t6 t7 ts r0 r1 r2 r3 rs w0 w1 w2 w3 w4 d0 d0b d1 d1b d2 d2b nbias vdd vss

* loads
Rloadp vdd outp {6k*rfactor} $ sets tau near 12 ps at ss with about 2 fF per output
Rloadn vdd outn {6k*rfactor}

* input pair on split tails
Ninp outn inp sourcep vss nmos_slvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07 $ 3.7 uA per fin for gm/Id near 12 at ss
Ninn outp inn sourcen vss nmos_slvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07
Rdegen sourcep sourcen {1.5k*rfactor} $ trades gain near 2 at ss against linear range
Ntailp sourcep nbias vss vss nmos_lvt l=20n nfin=9 asej=6.57e-15 adej=6.57e-15 psej=4.86e-07 pdej=4.86e-07 $ 90 uA a side at 10 uA per fin
Ntailn sourcen nbias vss vss nmos_lvt l=20n nfin=9 asej=6.57e-15 adej=6.57e-15 psej=4.86e-07 pdej=4.86e-07

* DAC unit bias
Nunitref punit nbias vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ 10 uA reference for the PMOS line
Nunitrefp punit punit vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nunitmirror nlow punit vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ 10 uA into the unit diode
Nunitdiode nlow nlow vss vss nmos_lvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07 $ about 0.63 uA per fin, one fin is one DAC unit

* threshold DAC
Nthrsrc0 thrbit0 nlow vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ one unit
Nthrsw0 thrsum t0 thrbit0 vss nmos_slvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ grows with the bit so its drop stays small
Nthrsrc1 thrbit1 nlow vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nthrsw1 thrsum t1 thrbit1 vss nmos_slvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nthrsrc2 thrbit2 nlow vss vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nthrsw2 thrsum t2 thrbit2 vss nmos_slvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nthrsrc3 thrbit3 nlow vss vss nmos_lvt l=20n nfin=8 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nthrsw3 thrsum t3 thrbit3 vss nmos_slvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nthrsrc4 thrbit4 nlow vss vss nmos_lvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07
Nthrsw4 thrsum t4 thrbit4 vss nmos_slvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nthrsrc5 thrbit5 nlow vss vss nmos_lvt l=20n nfin=16 m=2 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07
Nthrsw5 thrsum t5 thrbit5 vss nmos_slvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nthrsrc6 thrbit6 nlow vss vss nmos_lvt l=20n nfin=16 m=4 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07
Nthrsw6 thrsum t6 thrbit6 vss nmos_slvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nthrsrc7 thrbit7 nlow vss vss nmos_lvt l=20n nfin=16 m=8 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07
Nthrsw7 thrsum t7 thrbit7 vss nmos_slvt l=20n nfin=8 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nthrsignp outp tsbar thrsum vss nmos_slvt l=20n nfin=6 asej=4.38e-15 adej=4.38e-15 psej=3.24e-07 pdej=3.24e-07 $ ts low sinks from outp and moves the threshold positive, small to keep the sum node light
Nthrsignn outn ts thrsum vss nmos_slvt l=20n nfin=6 asej=4.38e-15 adej=4.38e-15 psej=3.24e-07 pdej=3.24e-07
Ntsinvp tsbar ts vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ static code
Ntsinvn tsbar ts vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08

* common-mode return
Nreplicasrc4 replicabit4 nlow vss vss nmos_lvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07 $ upper four bits only, the common mode moves by the lower bits alone
Nreplicasw4 pthr t4 replicabit4 vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nreplicasrc5 replicabit5 nlow vss vss nmos_lvt l=20n nfin=16 m=2 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07
Nreplicasw5 pthr t5 replicabit5 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nreplicasrc6 replicabit6 nlow vss vss nmos_lvt l=20n nfin=16 m=4 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07
Nreplicasw6 pthr t6 replicabit6 vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nreplicasrc7 replicabit7 nlow vss vss nmos_lvt l=20n nfin=16 m=8 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07
Nreplicasw7 pthr t7 replicabit7 vss nmos_lvt l=20n nfin=8 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nthrdiode pthr pthr vdd vdd pmos_lvt l=20n nfin=8 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07 $ about 17 uA per fin at full scale
Nthrinjp outp pthr vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ half the upper-bit current into each side holds the common mode
Nthrinjn outn pthr vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07

* trim DAC
Ntrimsrc0 trimbit0 nlow vss vss nmos_lvt l=20n nfin=3 asej=2.19e-15 adej=2.19e-15 psej=1.62e-07 pdej=1.62e-07 $ LSB near 3.5 mV at the input
Ntrimsw0 trimsum r0 trimbit0 vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ grows with the bit so its drop stays small
Ntrimsrc1 trimbit1 nlow vss vss nmos_lvt l=20n nfin=6 asej=4.38e-15 adej=4.38e-15 psej=3.24e-07 pdej=3.24e-07
Ntrimsw1 trimsum r1 trimbit1 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Ntrimsrc2 trimbit2 nlow vss vss nmos_lvt l=20n nfin=12 asej=8.76e-15 adej=8.76e-15 psej=6.48e-07 pdej=6.48e-07
Ntrimsw2 trimsum r2 trimbit2 vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ntrimsrc3 trimbit3 nlow vss vss nmos_lvt l=20n nfin=24 asej=1.752e-14 adej=1.752e-14 psej=1.296e-06 pdej=1.296e-06
Ntrimsw3 trimsum r3 trimbit3 vss nmos_lvt l=20n nfin=8 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Ntrimsignp outp rsbar trimsum vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin for low output capacitance
Ntrimsignn outn rs trimsum vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nrsinvp rsbar rs vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nrsinvn rsbar rs vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08

* bleed
Nbleedp outp punit vdd vdd pmos_lvt l=20n nfin=6 asej=4.38e-15 adej=4.38e-15 psej=3.24e-07 pdej=3.24e-07 $ 60 uA takes part of the pair current off the loads, about 0.25 V left across them
Nbleedn outn punit vdd vdd pmos_lvt l=20n nfin=6 asej=4.38e-15 adej=4.38e-15 psej=3.24e-07 pdej=3.24e-07

* DFE weight
Ndfesrc0 dfebit0 nlow vss vss nmos_lvt l=20n nfin=5 asej=3.65e-15 adej=3.65e-15 psej=2.7e-07 pdej=2.7e-07 $ three pair currents of near 1 mV each
Ndfesw0 pdfe w0 dfebit0 vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ grows with the bit so its drop stays small
Ndfesrc1 dfebit1 nlow vss vss nmos_lvt l=20n nfin=10 asej=7.3e-15 adej=7.3e-15 psej=5.4e-07 pdej=5.4e-07
Ndfesw1 pdfe w1 dfebit1 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Ndfesrc2 dfebit2 nlow vss vss nmos_lvt l=20n nfin=20 asej=1.46e-14 adej=1.46e-14 psej=1.08e-06 pdej=1.08e-06
Ndfesw2 pdfe w2 dfebit2 vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndfesrc3 dfebit3 nlow vss vss nmos_lvt l=20n nfin=20 m=2 asej=1.46e-14 adej=1.46e-14 psej=1.08e-06 pdej=1.08e-06
Ndfesw3 pdfe w3 dfebit3 vss nmos_lvt l=20n nfin=8 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Ndfesrc4 dfebit4 nlow vss vss nmos_lvt l=20n nfin=16 m=5 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07
Ndfesw4 pdfe w4 dfebit4 vss nmos_lvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07
Ndfediodep pdfe pdfe vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndfeinjp outp pdfe vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ half the weight current into each side holds the common mode
Ndfeinjn outn pdfe vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Ndfecopyp ndfe pdfe vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ same as the diode
Ndfediode ndfe ndfe vss vss nmos_lvt l=20n nfin=6 asej=4.38e-15 adej=4.38e-15 psej=3.24e-07 pdej=3.24e-07 $ low density leaves the PMOS copy in saturation
Ndfetail dfetail ndfe vss vss nmos_lvt l=20n nfin=6 asej=4.38e-15 adej=4.38e-15 psej=3.24e-07 pdej=3.24e-07

* DFE pairs
Ndfe0p outp d0 dfetail vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, the three on devices share the tail while saturated
Ndfe0n outn d0b dfetail vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Ndfe1p outp d1 dfetail vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Ndfe1n outn d1b dfetail vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Ndfe2p outp d2 dfetail vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Ndfe2n outn d2b dfetail vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08

* wire loads
Cw_outp outp vss {0.15f*cfactor}
Cw_outn outn vss {0.15f*cfactor}
Cw_sourcep sourcep vss {0.15f*cfactor}
Cw_sourcen sourcen vss {0.15f*cfactor}
Cw_punit punit vss {0.15f*cfactor}
Cw_nlow nlow vss {0.15f*cfactor}
Cw_pthr pthr vss {0.15f*cfactor}
Cw_thrsum thrsum vss {0.15f*cfactor}
Cw_tsbar tsbar vss {0.15f*cfactor}
Cw_trimsum trimsum vss {0.15f*cfactor}
Cw_rsbar rsbar vss {0.15f*cfactor}
Cw_pdfe pdfe vss {0.15f*cfactor}
Cw_ndfe ndfe vss {0.15f*cfactor}
Cw_dfetail dfetail vss {0.15f*cfactor}
Cw_thrbit0 thrbit0 vss {0.15f*cfactor}
Cw_thrbit1 thrbit1 vss {0.15f*cfactor}
Cw_thrbit2 thrbit2 vss {0.15f*cfactor}
Cw_thrbit3 thrbit3 vss {0.15f*cfactor}
Cw_thrbit4 thrbit4 vss {0.15f*cfactor}
Cw_thrbit5 thrbit5 vss {0.15f*cfactor}
Cw_thrbit6 thrbit6 vss {0.15f*cfactor}
Cw_thrbit7 thrbit7 vss {0.15f*cfactor}
Cw_replicabit4 replicabit4 vss {0.15f*cfactor}
Cw_replicabit5 replicabit5 vss {0.15f*cfactor}
Cw_replicabit6 replicabit6 vss {0.15f*cfactor}
Cw_replicabit7 replicabit7 vss {0.15f*cfactor}
Cw_trimbit0 trimbit0 vss {0.15f*cfactor}
Cw_trimbit1 trimbit1 vss {0.15f*cfactor}
Cw_trimbit2 trimbit2 vss {0.15f*cfactor}
Cw_trimbit3 trimbit3 vss {0.15f*cfactor}
Cw_dfebit0 dfebit0 vss {0.15f*cfactor}
Cw_dfebit1 dfebit1 vss {0.15f*cfactor}
Cw_dfebit2 dfebit2 vss {0.15f*cfactor}
Cw_dfebit3 dfebit3 vss {0.15f*cfactor}
Cw_dfebit4 dfebit4 vss {0.15f*cfactor}
.ends rx_summer
