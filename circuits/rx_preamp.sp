* rx_preamp: pad against vref to differential, with calibration short
.subckt rx_preamp pad vref cal outp outn nbias vdd vss

* calibration inverter
Ncalp calb cal vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Ncaln calb cal vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07

* pad switch
Npadn gate calb pad vss nmos_lvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07 $ carries the low levels, where the pmos is weak
Npadp gate cal pad vdd pmos_lvt l=20n nfin=32 asej=2.336e-14 adej=2.336e-14 psej=1.728e-06 pdej=1.728e-06 $ sized for bandwidth, half this size costs about 1.5 GHz at ss

* calibration short
Nshortn gate cal vref vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ holds the error from pad switch leakage at 105 C near 0.25 mV
Nshortp gate calb vref vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07

* input pair
Ninpad outn gate sourcepad vss nmos_rvt l=20n nfin=112 asej=8.176e-14 adej=8.176e-14 psej=6.048e-06 pdej=6.048e-06 $ rvt keeps the pad device out of triode at level 3, low density for gm/Id
Ninref outp vref sourceref vss nmos_rvt l=20n nfin=112 asej=8.176e-14 adej=8.176e-14 psej=6.048e-06 pdej=6.048e-06
Rdegen sourcepad sourceref {350*rfactor} $ linearises the pair over the outer levels

* tails
Ntailpad sourcepad nbias vss vss nmos_lvt l=20n nfin=32 asej=2.336e-14 adej=2.336e-14 psej=1.728e-06 pdej=1.728e-06 $ about 250 uA at ss with 0.1 V across
Ntailref sourceref nbias vss vss nmos_lvt l=20n nfin=32 asej=2.336e-14 adej=2.336e-14 psej=1.728e-06 pdej=1.728e-06

* loads
Rloadp outp vdd {650*rfactor} $ output common mode near vdd - 0.18 V
Rloadn outn vdd {650*rfactor}

* wire loads
Cw_calb calb vss {0.15f*cfactor}
Cw_gate gate vss {0.15f*cfactor}
Cw_sourcepad sourcepad vss {0.15f*cfactor}
Cw_sourceref sourceref vss {0.15f*cfactor}
Cw_outp outp vss {0.15f*cfactor}
Cw_outn outn vss {0.15f*cfactor}
.ends
