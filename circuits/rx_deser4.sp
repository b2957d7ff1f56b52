* rx_deser4: 1:4 deserialiser, static shift register and capture latches
.subckt rx_deser4 d clk4g clk1g q0 q1 q2 q3 vdd vss

* clock complements
Npk4 clk4g_b clk4g vdd vdd pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ eight gates, skew to clk4g kept under the flop's race window
Nnk4 clk4g_b clk4g vss vss nmos_lvt l=20n nfin=3 asej=2.19e-15 adej=2.19e-15 psej=1.62e-07 pdej=1.62e-07 $ eight gates, skew to clk4g kept under the flop's race window
Npk1 clk1g_b clk1g vdd vdd pmos_lvt l=20n nfin=3 asej=2.19e-15 adej=2.19e-15 psej=1.62e-07 pdej=1.62e-07 $ four capture gates
Nnk1 clk1g_b clk1g vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ four capture gates

* shift register on clk4g, s1 newest
* Each flop is pass gate, inverter, pass gate, inverter: a pass gate always opens onto a driven
* node, so s1..s4 feed the capture pass gates without sharing charge.
Nm1n d clk4g_b master1 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ master pass gate, open while clk4g is low, two fins settle it in 125 ps
Npm1p d clk4g master1 vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ master pass gate, open while clk4g is low, two fins settle it in 125 ps
Npmi1 master1_b master1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, one pass gate of load
Nmi1 master1_b master1 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, one pass gate of load
Ns1n master1_b clk4g slave1 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ slave pass gate, open while clk4g is high, two fins for 25 ps clk-to-s at ss
Nps1p master1_b clk4g_b slave1 vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ slave pass gate, open while clk4g is high, two fins for 25 ps clk-to-s at ss
Npo1 s1 slave1 vdd vdd pmos_lvt l=20n nfin=3 asej=2.19e-15 adej=2.19e-15 psej=1.62e-07 pdej=1.62e-07 $ three fins: s rises within 25 ps of clk4g at ss for the capture
No1 s1 slave1 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, falls faster than the pull-up rises

Nm2n s1 clk4g_b master2 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ master pass gate, open while clk4g is low, two fins settle it in 125 ps
Npm2p s1 clk4g master2 vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ master pass gate, open while clk4g is low, two fins settle it in 125 ps
Npmi2 master2_b master2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, one pass gate of load
Nmi2 master2_b master2 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, one pass gate of load
Ns2n master2_b clk4g slave2 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ slave pass gate, open while clk4g is high, two fins for 25 ps clk-to-s at ss
Nps2p master2_b clk4g_b slave2 vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ slave pass gate, open while clk4g is high, two fins for 25 ps clk-to-s at ss
Npo2 s2 slave2 vdd vdd pmos_lvt l=20n nfin=3 asej=2.19e-15 adej=2.19e-15 psej=1.62e-07 pdej=1.62e-07 $ three fins: s rises within 25 ps of clk4g at ss for the capture
No2 s2 slave2 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, falls faster than the pull-up rises

Nm3n s2 clk4g_b master3 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ master pass gate, open while clk4g is low, two fins settle it in 125 ps
Npm3p s2 clk4g master3 vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ master pass gate, open while clk4g is low, two fins settle it in 125 ps
Npmi3 master3_b master3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, one pass gate of load
Nmi3 master3_b master3 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, one pass gate of load
Ns3n master3_b clk4g slave3 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ slave pass gate, open while clk4g is high, two fins for 25 ps clk-to-s at ss
Nps3p master3_b clk4g_b slave3 vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ slave pass gate, open while clk4g is high, two fins for 25 ps clk-to-s at ss
Npo3 s3 slave3 vdd vdd pmos_lvt l=20n nfin=3 asej=2.19e-15 adej=2.19e-15 psej=1.62e-07 pdej=1.62e-07 $ three fins: s rises within 25 ps of clk4g at ss for the capture
No3 s3 slave3 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, falls faster than the pull-up rises

Nm4n s3 clk4g_b master4 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ master pass gate, open while clk4g is low, two fins settle it in 125 ps
Npm4p s3 clk4g master4 vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ master pass gate, open while clk4g is low, two fins settle it in 125 ps
Npmi4 master4_b master4 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, one pass gate of load
Nmi4 master4_b master4 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, one pass gate of load
Ns4n master4_b clk4g slave4 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ slave pass gate, open while clk4g is high, two fins for 25 ps clk-to-s at ss
Nps4p master4_b clk4g_b slave4 vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ slave pass gate, open while clk4g is high, two fins for 25 ps clk-to-s at ss
Npo4 s4 slave4 vdd vdd pmos_lvt l=20n nfin=3 asej=2.19e-15 adej=2.19e-15 psej=1.62e-07 pdej=1.62e-07 $ three fins: s rises within 25 ps of clk4g at ss for the capture
No4 s4 slave4 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, falls faster than the pull-up rises

* capture on clk1g, open while clk1g is low
* q0..q3 float while clk1g is high and are read at its falling edge; they follow s while it is low.
Nc1n s1 clk1g_b q3 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, passes the low edge
Npc1p s1 clk1g q3 vdd pmos_lvt l=20n nfin=3 asej=2.19e-15 adej=2.19e-15 psej=1.62e-07 pdej=1.62e-07 $ three fins: q reaches 80 % of vdd before the gate closes, ss, clk1g at 35 ps
Nc2n s2 clk1g_b q2 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, passes the low edge
Npc2p s2 clk1g q2 vdd pmos_lvt l=20n nfin=3 asej=2.19e-15 adej=2.19e-15 psej=1.62e-07 pdej=1.62e-07 $ three fins: q reaches 80 % of vdd before the gate closes, ss, clk1g at 35 ps
Nc3n s3 clk1g_b q1 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, passes the low edge
Npc3p s3 clk1g q1 vdd pmos_lvt l=20n nfin=3 asej=2.19e-15 adej=2.19e-15 psej=1.62e-07 pdej=1.62e-07 $ three fins: q reaches 80 % of vdd before the gate closes, ss, clk1g at 35 ps
Nc4n s4 clk1g_b q0 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, passes the low edge
Npc4p s4 clk1g q0 vdd pmos_lvt l=20n nfin=3 asej=2.19e-15 adej=2.19e-15 psej=1.62e-07 pdej=1.62e-07 $ three fins: q reaches 80 % of vdd before the gate closes, ss, clk1g at 35 ps

* wire loads
Cw_clk4g_b clk4g_b vss {0.15f*cfactor}
Cw_clk1g_b clk1g_b vss {0.15f*cfactor}
Cw_master1 master1 vss {0.15f*cfactor}
Cw_master1_b master1_b vss {0.15f*cfactor}
Cw_slave1 slave1 vss {0.15f*cfactor}
Cw_s1 s1 vss {0.15f*cfactor}
Cw_master2 master2 vss {0.15f*cfactor}
Cw_master2_b master2_b vss {0.15f*cfactor}
Cw_slave2 slave2 vss {0.15f*cfactor}
Cw_s2 s2 vss {0.15f*cfactor}
Cw_master3 master3 vss {0.15f*cfactor}
Cw_master3_b master3_b vss {0.15f*cfactor}
Cw_slave3 slave3 vss {0.15f*cfactor}
Cw_s3 s3 vss {0.15f*cfactor}
Cw_master4 master4 vss {0.15f*cfactor}
Cw_master4_b master4_b vss {0.15f*cfactor}
Cw_slave4 slave4 vss {0.15f*cfactor}
Cw_s4 s4 vss {0.15f*cfactor}
Cw_q3 q3 vss {0.15f*cfactor}
Cw_q2 q2 vss {0.15f*cfactor}
Cw_q1 q1 vss {0.15f*cfactor}
Cw_q0 q0 vss {0.15f*cfactor}
.ends
