* rx_term: 48 ohm pad termination to vddq with enable
.subckt rx_term pad en vddq vss

* enable inverter
Nenp enb en vddq vddq pmos_lvt l=20n nfin=48 asej=3.504e-14 adej=3.504e-14 psej=2.592e-06 pdej=2.592e-06 $ holds the gate off against pad edges while disabled, kick 0.04 V at ff
Nenn enb en vss vss nmos_lvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07 $ enabled, mid moves little and the kick stays near 10 mV

* switch and resistor
* Write the switch as one device of 2400 fins, never with m=. With an instance multiplier the
* disabled switch alone failed gmin stepping in a DC sweep, and as rvt found no solution at all.
Nsw mid enb vddq vddq pmos_rvt l=20n nfin=2400 asej=1.752e-12 adej=1.752e-12 psej=1.296e-04 pdej=1.296e-04 $ 3.4 ohm at tt (7 % of 48 ohm); rvt keeps the disabled leakage near 1 uA at ss
Rterm pad mid {44.6*rfactor} $ with the switch, 48.0 ohm at tt from level 0 to level 3

* wire loads
Cw_enb enb vss {0.15f*cfactor}
Cw_mid mid vss {0.15f*cfactor}
.ends
