* rx_preamp: pad against one threshold's vref to differential, with calibration short to vcal
.subckt rx_preamp pad vref vcal cal outp outn nbias vdd vss

* calibration inverter
Ncalp calb cal vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Ncaln calb cal vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07

* pad switch
Npadn gate calb pad vss nmos_lvt l=20n nfin=8 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07 $ carries the low levels, where the pmos is weak
Npadp gate cal pad vdd pmos_lvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07 $ scaled with the input pair, the gate pole stays far above the output pole

* calibration short: the pad-side gate to the calibration reference, which sits on vref's code for
* the zero-code pass and a known difference away from it for the outer codes
Nshortn gate cal vcal vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ holds the error from pad switch leakage at 105 C near 0.25 mV
Nshortp gate calb vcal vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07

* input pair
Ninpad outn gate sourcepad vss nmos_lvt l=20n nfin=80 asej=5.84e-14 adej=5.84e-14 psej=4.32e-06 pdej=4.32e-06 $ lvt keeps the tail saturated at the low threshold cold and the pad device at the high one hot
Ninref outp vref sourceref vss nmos_lvt l=20n nfin=80 asej=5.84e-14 adej=5.84e-14 psej=4.32e-06 pdej=4.32e-06 $ near 2 uA per fin for gm/Id
Rdegen sourcepad sourceref {100*rfactor} $ light, since each preamp needs its linear range only around its own threshold

* tails
Ntailpad sourcepad nbias vss vss nmos_lvt l=20n nfin=15 asej=1.095e-14 adej=1.095e-14 psej=8.1e-07 pdej=8.1e-07 $ 150 uA a side at 10 uA per fin
Ntailref sourceref nbias vss vss nmos_lvt l=20n nfin=15 asej=1.095e-14 adej=1.095e-14 psej=8.1e-07 pdej=8.1e-07

* loads
Rloadp outp vdd {1k*rfactor} $ gain near 2.5 at tt, output common mode near 0.77 vdd where the summer pair has headroom
Rloadn outn vdd {1k*rfactor}

* wire loads
Cw_calb calb vss {0.15f*cfactor}
Cw_gate gate vss {0.15f*cfactor}
Cw_sourcepad sourcepad vss {0.15f*cfactor}
Cw_sourceref sourceref vss {0.15f*cfactor}
Cw_outp outp vss {0.15f*cfactor}
Cw_outn outn vss {0.15f*cfactor}
.ends
