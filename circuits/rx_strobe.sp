* rx_strobe: strobe termination, CML receiver, CML-to-CMOS, per-phase delay trim
.subckt rx_strobe dqs_p dqs_n en te0 te1 te2 te3 te4 to0 to1 to2 to3 to4 nbias clk_even clk_odd vdd vss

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
Rl1 vdd cml_n {2400*rfactor} $ 0.34 V single-ended swing at ss
Rl2 vdd cml_p {2400*rfactor}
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

* trim, each code bit split over two identical rising-edge nodes
* Each trim element is a pmos gate whose source and drain are the code bit itself. At code 1 its channel
* forms while the node is below vdd-|Vt|, which covers the rising edge through vdd/2; at code 0 it never
* inverts. Gate capacitance does not follow cfactor, so the step spreads less over corners than with
* ideal capacitors.

* even phase
Ne1p eta ce_o vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ sets the trim step with the 6-fin unit
Ne1n eta ce_o vss vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ne2p e2 eta vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ light load on the trim node
Ne2n e2 eta vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Ne3p etb e2r vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ same stage as the first trim node
Ne3n etb e2r vss vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ne4p e4 etb vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ne4n e4 etb vss vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ne5p clk_even e4r vdd vdd pmos_lvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07 $ 20 ps edges at ss into four slicer and four deserialiser clock inputs
Ne5n clk_even e4r vss vss nmos_lvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07

Neva0 te0 eta te0 vdd pmos_lvt l=20n nfin=6 asej=4.38e-15 adej=4.38e-15 psej=3.24e-07 pdej=3.24e-07 $ binary multiples of a 6-fin unit
Neva1 te1 eta te1 vdd pmos_lvt l=20n nfin=12 asej=8.76e-15 adej=8.76e-15 psej=6.48e-07 pdej=6.48e-07
Neva2 te2 eta te2 vdd pmos_lvt l=20n nfin=24 asej=1.752e-14 adej=1.752e-14 psej=1.296e-06 pdej=1.296e-06
Neva3 te3 eta te3 vdd pmos_lvt l=20n nfin=48 asej=3.504e-14 adej=3.504e-14 psej=2.592e-06 pdej=2.592e-06
Neva4 te4 eta te4 vdd pmos_lvt l=20n nfin=96 asej=7.008e-14 adej=7.008e-14 psej=5.184e-06 pdej=5.184e-06
Nevb0 te0 etb te0 vdd pmos_lvt l=20n nfin=6 asej=4.38e-15 adej=4.38e-15 psej=3.24e-07 pdej=3.24e-07 $ binary multiples of a 6-fin unit
Nevb1 te1 etb te1 vdd pmos_lvt l=20n nfin=12 asej=8.76e-15 adej=8.76e-15 psej=6.48e-07 pdej=6.48e-07
Nevb2 te2 etb te2 vdd pmos_lvt l=20n nfin=24 asej=1.752e-14 adej=1.752e-14 psej=1.296e-06 pdej=1.296e-06
Nevb3 te3 etb te3 vdd pmos_lvt l=20n nfin=48 asej=3.504e-14 adej=3.504e-14 psej=2.592e-06 pdej=2.592e-06
Nevb4 te4 etb te4 vdd pmos_lvt l=20n nfin=96 asej=7.008e-14 adej=7.008e-14 psej=5.184e-06 pdej=5.184e-06
Cw_eta eta vss {0.15f*cfactor}
Cw_e2 e2 vss {0.15f*cfactor}
Rde2 e2 e2r {3k*rfactor} $ with the RC after the fourth stage about 60 ps at tt: the strobe path then trails the data path by one UI, and each phase samples the next symbol's centre
Cde2 e2r vss {4f*cfactor}
Cw_etb etb vss {0.15f*cfactor}
Cw_e4 e4 vss {0.15f*cfactor}
Rde4 e4 e4r {3k*rfactor}
Cde4 e4r vss {4f*cfactor}
Cw_clk_even clk_even vss {0.15f*cfactor}

* odd phase
No1p ota co_o vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ sets the trim step with the 6-fin unit
No1n ota co_o vss vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
No2p o2 ota vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ light load on the trim node
No2n o2 ota vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
No3p otb o2r vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ same stage as the first trim node
No3n otb o2r vss vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
No4p o4 otb vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
No4n o4 otb vss vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
No5p clk_odd o4r vdd vdd pmos_lvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07 $ 20 ps edges at ss into four slicer and four deserialiser clock inputs
No5n clk_odd o4r vss vss nmos_lvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07

Nova0 to0 ota to0 vdd pmos_lvt l=20n nfin=6 asej=4.38e-15 adej=4.38e-15 psej=3.24e-07 pdej=3.24e-07 $ binary multiples of a 6-fin unit
Nova1 to1 ota to1 vdd pmos_lvt l=20n nfin=12 asej=8.76e-15 adej=8.76e-15 psej=6.48e-07 pdej=6.48e-07
Nova2 to2 ota to2 vdd pmos_lvt l=20n nfin=24 asej=1.752e-14 adej=1.752e-14 psej=1.296e-06 pdej=1.296e-06
Nova3 to3 ota to3 vdd pmos_lvt l=20n nfin=48 asej=3.504e-14 adej=3.504e-14 psej=2.592e-06 pdej=2.592e-06
Nova4 to4 ota to4 vdd pmos_lvt l=20n nfin=96 asej=7.008e-14 adej=7.008e-14 psej=5.184e-06 pdej=5.184e-06
Novb0 to0 otb to0 vdd pmos_lvt l=20n nfin=6 asej=4.38e-15 adej=4.38e-15 psej=3.24e-07 pdej=3.24e-07 $ binary multiples of a 6-fin unit
Novb1 to1 otb to1 vdd pmos_lvt l=20n nfin=12 asej=8.76e-15 adej=8.76e-15 psej=6.48e-07 pdej=6.48e-07
Novb2 to2 otb to2 vdd pmos_lvt l=20n nfin=24 asej=1.752e-14 adej=1.752e-14 psej=1.296e-06 pdej=1.296e-06
Novb3 to3 otb to3 vdd pmos_lvt l=20n nfin=48 asej=3.504e-14 adej=3.504e-14 psej=2.592e-06 pdej=2.592e-06
Novb4 to4 otb to4 vdd pmos_lvt l=20n nfin=96 asej=7.008e-14 adej=7.008e-14 psej=5.184e-06 pdej=5.184e-06
Cw_ota ota vss {0.15f*cfactor}
Cw_o2 o2 vss {0.15f*cfactor}
Rdo2 o2 o2r {3k*rfactor}
Cdo2 o2r vss {4f*cfactor}
Cw_otb otb vss {0.15f*cfactor}
Cw_o4 o4 vss {0.15f*cfactor}
Rdo4 o4 o4r {3k*rfactor}
Cdo4 o4r vss {4f*cfactor}
Cw_clk_odd clk_odd vss {0.15f*cfactor}
.ends
