* rx_strobe: strobe termination, CML receiver, CML-to-CMOS, sampling delay for each phase
.subckt rx_strobe dqs_p dqs_n en
+ even_coarse1 even_coarse2 even_coarse3 even_coarse4 even_coarse5 even_coarse6 even_coarse7 even_coarse8 even_coarse9 even_coarse10 even_fine0 even_fine1 even_fine2 even_fine3 even_fine4
+ odd_coarse1 odd_coarse2 odd_coarse3 odd_coarse4 odd_coarse5 odd_coarse6 odd_coarse7 odd_coarse8 odd_coarse9 odd_coarse10 odd_fine0 odd_fine1 odd_fine2 odd_fine3 odd_fine4
+ nbias clk_even clk_odd vdd vss

* termination to a capacitor-held centre tap
Rtp dqs_p tap {48*rfactor}
Rtn dqs_n tap {48*rfactor}
Ctap tap vss {4p*cfactor} $ 1.6 ohm at 4 GHz against 48 ohm legs
Cw_tap tap vss {0.15f*cfactor}

* enable
Nenp enb en vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nenn enb en vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Ntgp nbias en tail_gate vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ passes nbias to every tail
Ntgo tail_gate enb vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Cw_enb enb vss {0.15f*cfactor}
Cw_tail_gate tail_gate vss {0.15f*cfactor}

* CML receiver
Nin1 cml_n dqs_p cml_s vss nmos_slvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07 $ slvt for a 0.33 V input common mode at ss
Nin2 cml_p dqs_n cml_s vss nmos_slvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07
Ntail1 cml_s tail_gate vss vss nmos_lvt l=20n nfin=40 asej=2.92e-14 adej=2.92e-14 psej=2.16e-06 pdej=2.16e-06 $ triode at ss (source at 55 mV), about 170 uA
Rl1 vdd cml_n {3200*rfactor} $ 0.39 V single-ended swing at ss, 0.27 V with fast passives
Rl2 vdd cml_p {3200*rfactor}
Cw_cml_n cml_n vss {0.15f*cfactor}
Cw_cml_p cml_p vss {0.15f*cfactor}
Cw_cml_s cml_s vss {0.15f*cfactor}

* CML-to-CMOS, one mirror-load amplifier per phase
Nce1 ce_m cml_n ce_s vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ 4 fins for a 2 fF load on the receiver
Nce2 ce_o cml_p ce_s vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nce3 ce_m ce_m vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ mirror matched to the pair
Nce4 ce_o ce_m vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nce5 ce_s tail_gate vss vss nmos_lvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07 $ output slews rail to rail at ss
Nco1 co_m cml_p co_s vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ same as the even amplifier
Nco2 co_o cml_n co_s vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nco3 co_m co_m vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nco4 co_o co_m vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nco5 co_s tail_gate vss vss nmos_lvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07
Cw_ce_m ce_m vss {0.15f*cfactor}
Cw_ce_o ce_o vss {0.15f*cfactor}
Cw_ce_s ce_s vss {0.15f*cfactor}
Cw_co_m co_m vss {0.15f*cfactor}
Cw_co_o co_o vss {0.15f*cfactor}
Cw_co_s co_s vss {0.15f*cfactor}

* idle holds both amplifier outputs high, so both clocks stop low
Nhe ce_o en vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ leakage-sized pull-up
Nho co_o en vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08

* sampling delay
* Each trim leg is a pmos capacitor behind an nmos switch gated by its code bit, and a 1-fin pmos
* holds the plate at vdd while the leg is off. Code lines see only gates, and every plate stays
* driven. The step grows about 40 % from ff to ss, where gate delay grows 75 %.
* The switch passes the plate only up to about vdd-Vt, so a leg loads the rising edge of its tap
* about twice as much as the falling one, and a loaded tap is high about 30 ps less than it is low
* at ss. A clock that enters the coarse taps more than a few ps off 50 % duty narrows from tap to
* tap until it is lost, so the CML loads are sized to switch the CML-to-CMOS stage fully at fast
* passives.
* Coarse cell k loads taps k and k+1, so every inner tap carries two cells. Rising and falling
* edges then move alike, and the thermometer code changes one cell a step.

* even phase: taper
Neven_tap1_p even_tap1 ce_o vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Neven_tap1_n even_tap1 ce_o vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Neven_tap2_p even_tap2 even_tap1 vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Neven_tap2_n even_tap2 even_tap1 vss vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07

* even phase: fine trim
Neven_tap3_p even_tap3 even_tap2 vdd vdd pmos_lvt l=20n nfin=8 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07 $ binary legs in whole fins against a strong driver
Neven_tap3_n even_tap3 even_tap2 vss vss nmos_lvt l=20n nfin=8 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Neven_tap4_p even_tap4 even_tap3 vdd vdd pmos_lvt l=20n nfin=8 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Neven_tap4_n even_tap4 even_tap3 vss vss nmos_lvt l=20n nfin=8 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Neven_fine0_switch_a even_tap3 even_fine0 even_fine0_plate_a vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ switch about a quarter of the cap, one fin at least
Neven_fine0_hold_a even_fine0_plate_a even_fine0 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Neven_fine0_cap_a vdd even_fine0_plate_a vdd vdd pmos_lvt l=20n nfin=3 asej=2.19e-15 adej=2.19e-15 psej=1.62e-07 pdej=1.62e-07 $ leg sizes from simulation against about three fins of fixed load a leg
Neven_fine0_switch_b even_tap4 even_fine0 even_fine0_plate_b vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Neven_fine0_hold_b even_fine0_plate_b even_fine0 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Neven_fine0_cap_b vdd even_fine0_plate_b vdd vdd pmos_lvt l=20n nfin=3 asej=2.19e-15 adej=2.19e-15 psej=1.62e-07 pdej=1.62e-07
Neven_fine1_switch_a even_tap3 even_fine1 even_fine1_plate_a vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Neven_fine1_hold_a even_fine1_plate_a even_fine1 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Neven_fine1_cap_a vdd even_fine1_plate_a vdd vdd pmos_lvt l=20n nfin=9 asej=6.57e-15 adej=6.57e-15 psej=4.86e-07 pdej=4.86e-07
Neven_fine1_switch_b even_tap4 even_fine1 even_fine1_plate_b vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Neven_fine1_hold_b even_fine1_plate_b even_fine1 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Neven_fine1_cap_b vdd even_fine1_plate_b vdd vdd pmos_lvt l=20n nfin=9 asej=6.57e-15 adej=6.57e-15 psej=4.86e-07 pdej=4.86e-07
Neven_fine2_switch_a even_tap3 even_fine2 even_fine2_plate_a vss nmos_lvt l=20n nfin=5 asej=3.65e-15 adej=3.65e-15 psej=2.7e-07 pdej=2.7e-07
Neven_fine2_hold_a even_fine2_plate_a even_fine2 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Neven_fine2_cap_a vdd even_fine2_plate_a vdd vdd pmos_lvt l=20n nfin=20 asej=1.46e-14 adej=1.46e-14 psej=1.08e-06 pdej=1.08e-06
Neven_fine2_switch_b even_tap4 even_fine2 even_fine2_plate_b vss nmos_lvt l=20n nfin=5 asej=3.65e-15 adej=3.65e-15 psej=2.7e-07 pdej=2.7e-07
Neven_fine2_hold_b even_fine2_plate_b even_fine2 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Neven_fine2_cap_b vdd even_fine2_plate_b vdd vdd pmos_lvt l=20n nfin=20 asej=1.46e-14 adej=1.46e-14 psej=1.08e-06 pdej=1.08e-06
Neven_fine3_switch_a even_tap3 even_fine3 even_fine3_plate_a vss nmos_lvt l=20n nfin=11 asej=8.03e-15 adej=8.03e-15 psej=5.94e-07 pdej=5.94e-07
Neven_fine3_hold_a even_fine3_plate_a even_fine3 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Neven_fine3_cap_a vdd even_fine3_plate_a vdd vdd pmos_lvt l=20n nfin=42 asej=3.066e-14 adej=3.066e-14 psej=2.268e-06 pdej=2.268e-06
Neven_fine3_switch_b even_tap4 even_fine3 even_fine3_plate_b vss nmos_lvt l=20n nfin=11 asej=8.03e-15 adej=8.03e-15 psej=5.94e-07 pdej=5.94e-07
Neven_fine3_hold_b even_fine3_plate_b even_fine3 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Neven_fine3_cap_b vdd even_fine3_plate_b vdd vdd pmos_lvt l=20n nfin=42 asej=3.066e-14 adej=3.066e-14 psej=2.268e-06 pdej=2.268e-06
Neven_fine4_switch_a even_tap3 even_fine4 even_fine4_plate_a vss nmos_lvt l=20n nfin=22 asej=1.606e-14 adej=1.606e-14 psej=1.188e-06 pdej=1.188e-06
Neven_fine4_hold_a even_fine4_plate_a even_fine4 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Neven_fine4_cap_a vdd even_fine4_plate_a vdd vdd pmos_lvt l=20n nfin=87 asej=6.351e-14 adej=6.351e-14 psej=4.698e-06 pdej=4.698e-06 $ carries from 0111 to 1000 and 01111 to 10000 step 1.3 to 1.7 ps at ss
Neven_fine4_switch_b even_tap4 even_fine4 even_fine4_plate_b vss nmos_lvt l=20n nfin=22 asej=1.606e-14 adej=1.606e-14 psej=1.188e-06 pdej=1.188e-06
Neven_fine4_hold_b even_fine4_plate_b even_fine4 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Neven_fine4_cap_b vdd even_fine4_plate_b vdd vdd pmos_lvt l=20n nfin=87 asej=6.351e-14 adej=6.351e-14 psej=4.698e-06 pdej=4.698e-06

* even phase: thermometer coarse
Neven_tap5_p even_tap5 even_tap4 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ weak taps, so each coarse leg moves the delay by about 12 ps at tt
Neven_tap5_n even_tap5 even_tap4 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Neven_tap6_p even_tap6 even_tap5 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Neven_tap6_n even_tap6 even_tap5 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Neven_tap7_p even_tap7 even_tap6 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Neven_tap7_n even_tap7 even_tap6 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Neven_tap8_p even_tap8 even_tap7 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Neven_tap8_n even_tap8 even_tap7 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Neven_tap9_p even_tap9 even_tap8 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Neven_tap9_n even_tap9 even_tap8 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Neven_tap10_p even_tap10 even_tap9 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Neven_tap10_n even_tap10 even_tap9 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Neven_tap11_p even_tap11 even_tap10 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Neven_tap11_n even_tap11 even_tap10 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Neven_tap12_p even_tap12 even_tap11 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Neven_tap12_n even_tap12 even_tap11 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Neven_tap13_p even_tap13 even_tap12 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Neven_tap13_n even_tap13 even_tap12 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Neven_tap14_p even_tap14 even_tap13 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Neven_tap14_n even_tap14 even_tap13 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Neven_tap15_p even_tap15 even_tap14 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Neven_tap15_n even_tap15 even_tap14 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Neven_coarse1_switch_a even_tap5 even_coarse1 even_coarse1_plate_a vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07 $ switch a quarter of the cap
Neven_coarse1_hold_a even_coarse1_plate_a even_coarse1 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Neven_coarse1_cap_a vdd even_coarse1_plate_a vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06 $ cell about 24 ps at tt, 31 ps at ss, 22 ps at ff
Neven_coarse1_switch_b even_tap6 even_coarse1 even_coarse1_plate_b vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Neven_coarse1_hold_b even_coarse1_plate_b even_coarse1 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Neven_coarse1_cap_b vdd even_coarse1_plate_b vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Neven_coarse2_switch_a even_tap6 even_coarse2 even_coarse2_plate_a vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Neven_coarse2_hold_a even_coarse2_plate_a even_coarse2 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Neven_coarse2_cap_a vdd even_coarse2_plate_a vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Neven_coarse2_switch_b even_tap7 even_coarse2 even_coarse2_plate_b vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Neven_coarse2_hold_b even_coarse2_plate_b even_coarse2 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Neven_coarse2_cap_b vdd even_coarse2_plate_b vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Neven_coarse3_switch_a even_tap7 even_coarse3 even_coarse3_plate_a vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Neven_coarse3_hold_a even_coarse3_plate_a even_coarse3 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Neven_coarse3_cap_a vdd even_coarse3_plate_a vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Neven_coarse3_switch_b even_tap8 even_coarse3 even_coarse3_plate_b vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Neven_coarse3_hold_b even_coarse3_plate_b even_coarse3 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Neven_coarse3_cap_b vdd even_coarse3_plate_b vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Neven_coarse4_switch_a even_tap8 even_coarse4 even_coarse4_plate_a vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Neven_coarse4_hold_a even_coarse4_plate_a even_coarse4 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Neven_coarse4_cap_a vdd even_coarse4_plate_a vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Neven_coarse4_switch_b even_tap9 even_coarse4 even_coarse4_plate_b vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Neven_coarse4_hold_b even_coarse4_plate_b even_coarse4 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Neven_coarse4_cap_b vdd even_coarse4_plate_b vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Neven_coarse5_switch_a even_tap9 even_coarse5 even_coarse5_plate_a vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Neven_coarse5_hold_a even_coarse5_plate_a even_coarse5 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Neven_coarse5_cap_a vdd even_coarse5_plate_a vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Neven_coarse5_switch_b even_tap10 even_coarse5 even_coarse5_plate_b vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Neven_coarse5_hold_b even_coarse5_plate_b even_coarse5 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Neven_coarse5_cap_b vdd even_coarse5_plate_b vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Neven_coarse6_switch_a even_tap10 even_coarse6 even_coarse6_plate_a vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Neven_coarse6_hold_a even_coarse6_plate_a even_coarse6 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Neven_coarse6_cap_a vdd even_coarse6_plate_a vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Neven_coarse6_switch_b even_tap11 even_coarse6 even_coarse6_plate_b vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Neven_coarse6_hold_b even_coarse6_plate_b even_coarse6 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Neven_coarse6_cap_b vdd even_coarse6_plate_b vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Neven_coarse7_switch_a even_tap11 even_coarse7 even_coarse7_plate_a vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Neven_coarse7_hold_a even_coarse7_plate_a even_coarse7 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Neven_coarse7_cap_a vdd even_coarse7_plate_a vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Neven_coarse7_switch_b even_tap12 even_coarse7 even_coarse7_plate_b vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Neven_coarse7_hold_b even_coarse7_plate_b even_coarse7 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Neven_coarse7_cap_b vdd even_coarse7_plate_b vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Neven_coarse8_switch_a even_tap12 even_coarse8 even_coarse8_plate_a vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Neven_coarse8_hold_a even_coarse8_plate_a even_coarse8 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Neven_coarse8_cap_a vdd even_coarse8_plate_a vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Neven_coarse8_switch_b even_tap13 even_coarse8 even_coarse8_plate_b vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Neven_coarse8_hold_b even_coarse8_plate_b even_coarse8 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Neven_coarse8_cap_b vdd even_coarse8_plate_b vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Neven_coarse9_switch_a even_tap13 even_coarse9 even_coarse9_plate_a vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Neven_coarse9_hold_a even_coarse9_plate_a even_coarse9 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Neven_coarse9_cap_a vdd even_coarse9_plate_a vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Neven_coarse9_switch_b even_tap14 even_coarse9 even_coarse9_plate_b vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Neven_coarse9_hold_b even_coarse9_plate_b even_coarse9 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Neven_coarse9_cap_b vdd even_coarse9_plate_b vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Neven_coarse10_switch_a even_tap14 even_coarse10 even_coarse10_plate_a vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Neven_coarse10_hold_a even_coarse10_plate_a even_coarse10 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Neven_coarse10_cap_a vdd even_coarse10_plate_a vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Neven_coarse10_switch_b even_tap15 even_coarse10 even_coarse10_plate_b vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Neven_coarse10_hold_b even_coarse10_plate_b even_coarse10 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Neven_coarse10_cap_b vdd even_coarse10_plate_b vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06

* even phase: clock driver
Xeven_driver even_tap15 clk_even vdd vss rx_strobe_driver

* odd phase: taper
Nodd_tap1_p odd_tap1 co_o vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nodd_tap1_n odd_tap1 co_o vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nodd_tap2_p odd_tap2 odd_tap1 vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nodd_tap2_n odd_tap2 odd_tap1 vss vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07

* odd phase: fine trim
Nodd_tap3_p odd_tap3 odd_tap2 vdd vdd pmos_lvt l=20n nfin=8 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07 $ binary legs in whole fins against a strong driver
Nodd_tap3_n odd_tap3 odd_tap2 vss vss nmos_lvt l=20n nfin=8 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nodd_tap4_p odd_tap4 odd_tap3 vdd vdd pmos_lvt l=20n nfin=8 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nodd_tap4_n odd_tap4 odd_tap3 vss vss nmos_lvt l=20n nfin=8 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07
Nodd_fine0_switch_a odd_tap3 odd_fine0 odd_fine0_plate_a vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ switch about a quarter of the cap, one fin at least
Nodd_fine0_hold_a odd_fine0_plate_a odd_fine0 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nodd_fine0_cap_a vdd odd_fine0_plate_a vdd vdd pmos_lvt l=20n nfin=3 asej=2.19e-15 adej=2.19e-15 psej=1.62e-07 pdej=1.62e-07 $ leg sizes from simulation against about three fins of fixed load a leg
Nodd_fine0_switch_b odd_tap4 odd_fine0 odd_fine0_plate_b vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nodd_fine0_hold_b odd_fine0_plate_b odd_fine0 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nodd_fine0_cap_b vdd odd_fine0_plate_b vdd vdd pmos_lvt l=20n nfin=3 asej=2.19e-15 adej=2.19e-15 psej=1.62e-07 pdej=1.62e-07
Nodd_fine1_switch_a odd_tap3 odd_fine1 odd_fine1_plate_a vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nodd_fine1_hold_a odd_fine1_plate_a odd_fine1 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nodd_fine1_cap_a vdd odd_fine1_plate_a vdd vdd pmos_lvt l=20n nfin=9 asej=6.57e-15 adej=6.57e-15 psej=4.86e-07 pdej=4.86e-07
Nodd_fine1_switch_b odd_tap4 odd_fine1 odd_fine1_plate_b vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nodd_fine1_hold_b odd_fine1_plate_b odd_fine1 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nodd_fine1_cap_b vdd odd_fine1_plate_b vdd vdd pmos_lvt l=20n nfin=9 asej=6.57e-15 adej=6.57e-15 psej=4.86e-07 pdej=4.86e-07
Nodd_fine2_switch_a odd_tap3 odd_fine2 odd_fine2_plate_a vss nmos_lvt l=20n nfin=5 asej=3.65e-15 adej=3.65e-15 psej=2.7e-07 pdej=2.7e-07
Nodd_fine2_hold_a odd_fine2_plate_a odd_fine2 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nodd_fine2_cap_a vdd odd_fine2_plate_a vdd vdd pmos_lvt l=20n nfin=20 asej=1.46e-14 adej=1.46e-14 psej=1.08e-06 pdej=1.08e-06
Nodd_fine2_switch_b odd_tap4 odd_fine2 odd_fine2_plate_b vss nmos_lvt l=20n nfin=5 asej=3.65e-15 adej=3.65e-15 psej=2.7e-07 pdej=2.7e-07
Nodd_fine2_hold_b odd_fine2_plate_b odd_fine2 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nodd_fine2_cap_b vdd odd_fine2_plate_b vdd vdd pmos_lvt l=20n nfin=20 asej=1.46e-14 adej=1.46e-14 psej=1.08e-06 pdej=1.08e-06
Nodd_fine3_switch_a odd_tap3 odd_fine3 odd_fine3_plate_a vss nmos_lvt l=20n nfin=11 asej=8.03e-15 adej=8.03e-15 psej=5.94e-07 pdej=5.94e-07
Nodd_fine3_hold_a odd_fine3_plate_a odd_fine3 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nodd_fine3_cap_a vdd odd_fine3_plate_a vdd vdd pmos_lvt l=20n nfin=42 asej=3.066e-14 adej=3.066e-14 psej=2.268e-06 pdej=2.268e-06
Nodd_fine3_switch_b odd_tap4 odd_fine3 odd_fine3_plate_b vss nmos_lvt l=20n nfin=11 asej=8.03e-15 adej=8.03e-15 psej=5.94e-07 pdej=5.94e-07
Nodd_fine3_hold_b odd_fine3_plate_b odd_fine3 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nodd_fine3_cap_b vdd odd_fine3_plate_b vdd vdd pmos_lvt l=20n nfin=42 asej=3.066e-14 adej=3.066e-14 psej=2.268e-06 pdej=2.268e-06
Nodd_fine4_switch_a odd_tap3 odd_fine4 odd_fine4_plate_a vss nmos_lvt l=20n nfin=22 asej=1.606e-14 adej=1.606e-14 psej=1.188e-06 pdej=1.188e-06
Nodd_fine4_hold_a odd_fine4_plate_a odd_fine4 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nodd_fine4_cap_a vdd odd_fine4_plate_a vdd vdd pmos_lvt l=20n nfin=87 asej=6.351e-14 adej=6.351e-14 psej=4.698e-06 pdej=4.698e-06 $ carries from 0111 to 1000 and 01111 to 10000 step 1.3 to 1.7 ps at ss
Nodd_fine4_switch_b odd_tap4 odd_fine4 odd_fine4_plate_b vss nmos_lvt l=20n nfin=22 asej=1.606e-14 adej=1.606e-14 psej=1.188e-06 pdej=1.188e-06
Nodd_fine4_hold_b odd_fine4_plate_b odd_fine4 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nodd_fine4_cap_b vdd odd_fine4_plate_b vdd vdd pmos_lvt l=20n nfin=87 asej=6.351e-14 adej=6.351e-14 psej=4.698e-06 pdej=4.698e-06

* odd phase: thermometer coarse
Nodd_tap5_p odd_tap5 odd_tap4 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ weak taps, so each coarse leg moves the delay by about 12 ps at tt
Nodd_tap5_n odd_tap5 odd_tap4 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nodd_tap6_p odd_tap6 odd_tap5 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nodd_tap6_n odd_tap6 odd_tap5 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nodd_tap7_p odd_tap7 odd_tap6 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nodd_tap7_n odd_tap7 odd_tap6 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nodd_tap8_p odd_tap8 odd_tap7 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nodd_tap8_n odd_tap8 odd_tap7 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nodd_tap9_p odd_tap9 odd_tap8 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nodd_tap9_n odd_tap9 odd_tap8 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nodd_tap10_p odd_tap10 odd_tap9 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nodd_tap10_n odd_tap10 odd_tap9 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nodd_tap11_p odd_tap11 odd_tap10 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nodd_tap11_n odd_tap11 odd_tap10 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nodd_tap12_p odd_tap12 odd_tap11 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nodd_tap12_n odd_tap12 odd_tap11 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nodd_tap13_p odd_tap13 odd_tap12 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nodd_tap13_n odd_tap13 odd_tap12 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nodd_tap14_p odd_tap14 odd_tap13 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nodd_tap14_n odd_tap14 odd_tap13 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nodd_tap15_p odd_tap15 odd_tap14 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nodd_tap15_n odd_tap15 odd_tap14 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nodd_coarse1_switch_a odd_tap5 odd_coarse1 odd_coarse1_plate_a vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07 $ switch a quarter of the cap
Nodd_coarse1_hold_a odd_coarse1_plate_a odd_coarse1 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nodd_coarse1_cap_a vdd odd_coarse1_plate_a vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06 $ cell about 24 ps at tt, 31 ps at ss, 22 ps at ff
Nodd_coarse1_switch_b odd_tap6 odd_coarse1 odd_coarse1_plate_b vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Nodd_coarse1_hold_b odd_coarse1_plate_b odd_coarse1 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nodd_coarse1_cap_b vdd odd_coarse1_plate_b vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Nodd_coarse2_switch_a odd_tap6 odd_coarse2 odd_coarse2_plate_a vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Nodd_coarse2_hold_a odd_coarse2_plate_a odd_coarse2 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nodd_coarse2_cap_a vdd odd_coarse2_plate_a vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Nodd_coarse2_switch_b odd_tap7 odd_coarse2 odd_coarse2_plate_b vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Nodd_coarse2_hold_b odd_coarse2_plate_b odd_coarse2 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nodd_coarse2_cap_b vdd odd_coarse2_plate_b vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Nodd_coarse3_switch_a odd_tap7 odd_coarse3 odd_coarse3_plate_a vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Nodd_coarse3_hold_a odd_coarse3_plate_a odd_coarse3 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nodd_coarse3_cap_a vdd odd_coarse3_plate_a vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Nodd_coarse3_switch_b odd_tap8 odd_coarse3 odd_coarse3_plate_b vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Nodd_coarse3_hold_b odd_coarse3_plate_b odd_coarse3 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nodd_coarse3_cap_b vdd odd_coarse3_plate_b vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Nodd_coarse4_switch_a odd_tap8 odd_coarse4 odd_coarse4_plate_a vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Nodd_coarse4_hold_a odd_coarse4_plate_a odd_coarse4 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nodd_coarse4_cap_a vdd odd_coarse4_plate_a vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Nodd_coarse4_switch_b odd_tap9 odd_coarse4 odd_coarse4_plate_b vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Nodd_coarse4_hold_b odd_coarse4_plate_b odd_coarse4 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nodd_coarse4_cap_b vdd odd_coarse4_plate_b vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Nodd_coarse5_switch_a odd_tap9 odd_coarse5 odd_coarse5_plate_a vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Nodd_coarse5_hold_a odd_coarse5_plate_a odd_coarse5 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nodd_coarse5_cap_a vdd odd_coarse5_plate_a vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Nodd_coarse5_switch_b odd_tap10 odd_coarse5 odd_coarse5_plate_b vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Nodd_coarse5_hold_b odd_coarse5_plate_b odd_coarse5 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nodd_coarse5_cap_b vdd odd_coarse5_plate_b vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Nodd_coarse6_switch_a odd_tap10 odd_coarse6 odd_coarse6_plate_a vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Nodd_coarse6_hold_a odd_coarse6_plate_a odd_coarse6 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nodd_coarse6_cap_a vdd odd_coarse6_plate_a vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Nodd_coarse6_switch_b odd_tap11 odd_coarse6 odd_coarse6_plate_b vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Nodd_coarse6_hold_b odd_coarse6_plate_b odd_coarse6 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nodd_coarse6_cap_b vdd odd_coarse6_plate_b vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Nodd_coarse7_switch_a odd_tap11 odd_coarse7 odd_coarse7_plate_a vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Nodd_coarse7_hold_a odd_coarse7_plate_a odd_coarse7 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nodd_coarse7_cap_a vdd odd_coarse7_plate_a vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Nodd_coarse7_switch_b odd_tap12 odd_coarse7 odd_coarse7_plate_b vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Nodd_coarse7_hold_b odd_coarse7_plate_b odd_coarse7 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nodd_coarse7_cap_b vdd odd_coarse7_plate_b vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Nodd_coarse8_switch_a odd_tap12 odd_coarse8 odd_coarse8_plate_a vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Nodd_coarse8_hold_a odd_coarse8_plate_a odd_coarse8 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nodd_coarse8_cap_a vdd odd_coarse8_plate_a vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Nodd_coarse8_switch_b odd_tap13 odd_coarse8 odd_coarse8_plate_b vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Nodd_coarse8_hold_b odd_coarse8_plate_b odd_coarse8 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nodd_coarse8_cap_b vdd odd_coarse8_plate_b vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Nodd_coarse9_switch_a odd_tap13 odd_coarse9 odd_coarse9_plate_a vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Nodd_coarse9_hold_a odd_coarse9_plate_a odd_coarse9 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nodd_coarse9_cap_a vdd odd_coarse9_plate_a vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Nodd_coarse9_switch_b odd_tap14 odd_coarse9 odd_coarse9_plate_b vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Nodd_coarse9_hold_b odd_coarse9_plate_b odd_coarse9 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nodd_coarse9_cap_b vdd odd_coarse9_plate_b vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Nodd_coarse10_switch_a odd_tap14 odd_coarse10 odd_coarse10_plate_a vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Nodd_coarse10_hold_a odd_coarse10_plate_a odd_coarse10 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nodd_coarse10_cap_a vdd odd_coarse10_plate_a vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06
Nodd_coarse10_switch_b odd_tap15 odd_coarse10 odd_coarse10_plate_b vss nmos_lvt l=20n nfin=7 asej=5.11e-15 adej=5.11e-15 psej=3.78e-07 pdej=3.78e-07
Nodd_coarse10_hold_b odd_coarse10_plate_b odd_coarse10 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nodd_coarse10_cap_b vdd odd_coarse10_plate_b vdd vdd pmos_lvt l=20n nfin=28 asej=2.044e-14 adej=2.044e-14 psej=1.512e-06 pdej=1.512e-06

* odd phase: clock driver
Xodd_driver odd_tap15 clk_odd vdd vss rx_strobe_driver

* wire loads of the delay lines
Cw_even_tap1 even_tap1 vss {0.15f*cfactor}
Cw_even_tap2 even_tap2 vss {0.15f*cfactor}
Cw_even_tap3 even_tap3 vss {0.15f*cfactor}
Cw_even_tap4 even_tap4 vss {0.15f*cfactor}
Cw_even_fine0_plate_a even_fine0_plate_a vss {0.15f*cfactor}
Cw_even_fine0_plate_b even_fine0_plate_b vss {0.15f*cfactor}
Cw_even_fine1_plate_a even_fine1_plate_a vss {0.15f*cfactor}
Cw_even_fine1_plate_b even_fine1_plate_b vss {0.15f*cfactor}
Cw_even_fine2_plate_a even_fine2_plate_a vss {0.15f*cfactor}
Cw_even_fine2_plate_b even_fine2_plate_b vss {0.15f*cfactor}
Cw_even_fine3_plate_a even_fine3_plate_a vss {0.15f*cfactor}
Cw_even_fine3_plate_b even_fine3_plate_b vss {0.15f*cfactor}
Cw_even_fine4_plate_a even_fine4_plate_a vss {0.15f*cfactor}
Cw_even_fine4_plate_b even_fine4_plate_b vss {0.15f*cfactor}
Cw_even_tap5 even_tap5 vss {0.15f*cfactor}
Cw_even_tap6 even_tap6 vss {0.15f*cfactor}
Cw_even_tap7 even_tap7 vss {0.15f*cfactor}
Cw_even_tap8 even_tap8 vss {0.15f*cfactor}
Cw_even_tap9 even_tap9 vss {0.15f*cfactor}
Cw_even_tap10 even_tap10 vss {0.15f*cfactor}
Cw_even_tap11 even_tap11 vss {0.15f*cfactor}
Cw_even_tap12 even_tap12 vss {0.15f*cfactor}
Cw_even_tap13 even_tap13 vss {0.15f*cfactor}
Cw_even_tap14 even_tap14 vss {0.15f*cfactor}
Cw_even_tap15 even_tap15 vss {0.15f*cfactor}
Cw_even_coarse1_plate_a even_coarse1_plate_a vss {0.15f*cfactor}
Cw_even_coarse1_plate_b even_coarse1_plate_b vss {0.15f*cfactor}
Cw_even_coarse2_plate_a even_coarse2_plate_a vss {0.15f*cfactor}
Cw_even_coarse2_plate_b even_coarse2_plate_b vss {0.15f*cfactor}
Cw_even_coarse3_plate_a even_coarse3_plate_a vss {0.15f*cfactor}
Cw_even_coarse3_plate_b even_coarse3_plate_b vss {0.15f*cfactor}
Cw_even_coarse4_plate_a even_coarse4_plate_a vss {0.15f*cfactor}
Cw_even_coarse4_plate_b even_coarse4_plate_b vss {0.15f*cfactor}
Cw_even_coarse5_plate_a even_coarse5_plate_a vss {0.15f*cfactor}
Cw_even_coarse5_plate_b even_coarse5_plate_b vss {0.15f*cfactor}
Cw_even_coarse6_plate_a even_coarse6_plate_a vss {0.15f*cfactor}
Cw_even_coarse6_plate_b even_coarse6_plate_b vss {0.15f*cfactor}
Cw_even_coarse7_plate_a even_coarse7_plate_a vss {0.15f*cfactor}
Cw_even_coarse7_plate_b even_coarse7_plate_b vss {0.15f*cfactor}
Cw_even_coarse8_plate_a even_coarse8_plate_a vss {0.15f*cfactor}
Cw_even_coarse8_plate_b even_coarse8_plate_b vss {0.15f*cfactor}
Cw_even_coarse9_plate_a even_coarse9_plate_a vss {0.15f*cfactor}
Cw_even_coarse9_plate_b even_coarse9_plate_b vss {0.15f*cfactor}
Cw_even_coarse10_plate_a even_coarse10_plate_a vss {0.15f*cfactor}
Cw_even_coarse10_plate_b even_coarse10_plate_b vss {0.15f*cfactor}
Cw_odd_tap1 odd_tap1 vss {0.15f*cfactor}
Cw_odd_tap2 odd_tap2 vss {0.15f*cfactor}
Cw_odd_tap3 odd_tap3 vss {0.15f*cfactor}
Cw_odd_tap4 odd_tap4 vss {0.15f*cfactor}
Cw_odd_fine0_plate_a odd_fine0_plate_a vss {0.15f*cfactor}
Cw_odd_fine0_plate_b odd_fine0_plate_b vss {0.15f*cfactor}
Cw_odd_fine1_plate_a odd_fine1_plate_a vss {0.15f*cfactor}
Cw_odd_fine1_plate_b odd_fine1_plate_b vss {0.15f*cfactor}
Cw_odd_fine2_plate_a odd_fine2_plate_a vss {0.15f*cfactor}
Cw_odd_fine2_plate_b odd_fine2_plate_b vss {0.15f*cfactor}
Cw_odd_fine3_plate_a odd_fine3_plate_a vss {0.15f*cfactor}
Cw_odd_fine3_plate_b odd_fine3_plate_b vss {0.15f*cfactor}
Cw_odd_fine4_plate_a odd_fine4_plate_a vss {0.15f*cfactor}
Cw_odd_fine4_plate_b odd_fine4_plate_b vss {0.15f*cfactor}
Cw_odd_tap5 odd_tap5 vss {0.15f*cfactor}
Cw_odd_tap6 odd_tap6 vss {0.15f*cfactor}
Cw_odd_tap7 odd_tap7 vss {0.15f*cfactor}
Cw_odd_tap8 odd_tap8 vss {0.15f*cfactor}
Cw_odd_tap9 odd_tap9 vss {0.15f*cfactor}
Cw_odd_tap10 odd_tap10 vss {0.15f*cfactor}
Cw_odd_tap11 odd_tap11 vss {0.15f*cfactor}
Cw_odd_tap12 odd_tap12 vss {0.15f*cfactor}
Cw_odd_tap13 odd_tap13 vss {0.15f*cfactor}
Cw_odd_tap14 odd_tap14 vss {0.15f*cfactor}
Cw_odd_tap15 odd_tap15 vss {0.15f*cfactor}
Cw_odd_coarse1_plate_a odd_coarse1_plate_a vss {0.15f*cfactor}
Cw_odd_coarse1_plate_b odd_coarse1_plate_b vss {0.15f*cfactor}
Cw_odd_coarse2_plate_a odd_coarse2_plate_a vss {0.15f*cfactor}
Cw_odd_coarse2_plate_b odd_coarse2_plate_b vss {0.15f*cfactor}
Cw_odd_coarse3_plate_a odd_coarse3_plate_a vss {0.15f*cfactor}
Cw_odd_coarse3_plate_b odd_coarse3_plate_b vss {0.15f*cfactor}
Cw_odd_coarse4_plate_a odd_coarse4_plate_a vss {0.15f*cfactor}
Cw_odd_coarse4_plate_b odd_coarse4_plate_b vss {0.15f*cfactor}
Cw_odd_coarse5_plate_a odd_coarse5_plate_a vss {0.15f*cfactor}
Cw_odd_coarse5_plate_b odd_coarse5_plate_b vss {0.15f*cfactor}
Cw_odd_coarse6_plate_a odd_coarse6_plate_a vss {0.15f*cfactor}
Cw_odd_coarse6_plate_b odd_coarse6_plate_b vss {0.15f*cfactor}
Cw_odd_coarse7_plate_a odd_coarse7_plate_a vss {0.15f*cfactor}
Cw_odd_coarse7_plate_b odd_coarse7_plate_b vss {0.15f*cfactor}
Cw_odd_coarse8_plate_a odd_coarse8_plate_a vss {0.15f*cfactor}
Cw_odd_coarse8_plate_b odd_coarse8_plate_b vss {0.15f*cfactor}
Cw_odd_coarse9_plate_a odd_coarse9_plate_a vss {0.15f*cfactor}
Cw_odd_coarse9_plate_b odd_coarse9_plate_b vss {0.15f*cfactor}
Cw_odd_coarse10_plate_a odd_coarse10_plate_a vss {0.15f*cfactor}
Cw_odd_coarse10_plate_b odd_coarse10_plate_b vss {0.15f*cfactor}
.ends

* rx_strobe_driver: the clock driver that ends each phase's delay line
.subckt rx_strobe_driver in clk vdd vss
Ntap16_p tap16 in vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ light load on the last coarse tap, a fan-out of four into the driver
Ntap16_n tap16 in vss vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nclk_p clk tap16 vdd vdd pmos_lvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07 $ 20 ps edges at ss into four slicer and four deserialiser clock inputs
Nclk_n clk tap16 vss vss nmos_lvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07

* wire loads
Cw_tap16 tap16 vss {0.15f*cfactor}
Cw_clk clk vss {0.15f*cfactor}
.ends
