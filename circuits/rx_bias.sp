* rx_bias: beta-multiplier current reference, nbias at 10 uA per fin
.subckt rx_bias en nbias vdd vss

* enable inverter
Nenp enb en vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nenn enb en vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08

* core
Npmirror core pgate vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ low vsg keeps both branches in headroom at ss
Npdiode pgate pgate vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nndiode core core vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ same density as the output diode
Nnwide pgate core source vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ K = 4
Rsource source vss {9.8k*rfactor} $ sets 10 uA a fin at tt

* output diode
Npout nbias pgate vdd vdd pmos_lvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07 $ 4x the core mirror
Nnout nbias nbias vss vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ 40 uA at tt, the receiver's nbias definition
Cnbias nbias vss {0.3p*cfactor} $ holds nbias against tail kickback, small enough to settle in 10 ns

* start-up
Nstp1 sta enb vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nstp2 start core sta vdd pmos_rvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nstn1 start core vss vss nmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ outweighs the rvt pull-up, so start falls once the core conducts
Nstn2 start enb vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nkick pgate start vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08

* disable
Npoff pgate en vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Ncoreoff core enb vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nnbiasoff nbias enb vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07

* wire loads
Cw_enb enb vss {0.15f*cfactor}
Cw_core core vss {0.15f*cfactor}
Cw_pgate pgate vss {0.15f*cfactor}
Cw_source source vss {0.15f*cfactor}
Cw_nbias nbias vss {0.15f*cfactor}
Cw_sta sta vss {0.15f*cfactor}
Cw_start start vss {0.15f*cfactor}
.ends
