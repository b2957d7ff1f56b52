* rx_deser4: 1:4 deserialiser, TSPC shift register and capture flops
.subckt rx_deser4 d clk4g clk1g q0 q1 q2 q3 vdd vss

* shift register on clk4g
* Each TSPC stage inverts, so s1b and s3b carry the complement of the data.
Nps1a pd_s1 d vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ series pair, raises x while clk is low
Nps1b x_s1 clk4g pd_s1 vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ series pair, cuts x off while clk is high
Ns1a x_s1 d vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, keeps the load on d small
Nps1c y_s1 clk4g vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ precharges y in the low phase
Ns1b y_s1 x_s1 ny_s1 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ evaluates y within a few ps of clk
Ns1c ny_s1 clk4g vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ evaluates y within a few ps of clk
Nps1d s1b y_s1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the output and the next stage
Ns1d s1b clk4g nq_s1 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ output pull-down, two in series
Ns1e nq_s1 y_s1 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ output pull-down, two in series

Nps2a pd_s2 s1b vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ series pair, raises x while clk is low
Nps2b x_s2 clk4g pd_s2 vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ series pair, cuts x off while clk is high
Ns2a x_s2 s1b vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, keeps the load on d small
Nps2c y_s2 clk4g vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ precharges y in the low phase
Ns2b y_s2 x_s2 ny_s2 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ evaluates y within a few ps of clk
Ns2c ny_s2 clk4g vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ evaluates y within a few ps of clk
Nps2d s2 y_s2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the output and the next stage
Ns2d s2 clk4g nq_s2 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ output pull-down, two in series
Ns2e nq_s2 y_s2 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ output pull-down, two in series

Nps3a pd_s3 s2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ series pair, raises x while clk is low
Nps3b x_s3 clk4g pd_s3 vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ series pair, cuts x off while clk is high
Ns3a x_s3 s2 vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, keeps the load on d small
Nps3c y_s3 clk4g vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ precharges y in the low phase
Ns3b y_s3 x_s3 ny_s3 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ evaluates y within a few ps of clk
Ns3c ny_s3 clk4g vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ evaluates y within a few ps of clk
Nps3d s3b y_s3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the output and the next stage
Ns3d s3b clk4g nq_s3 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ output pull-down, two in series
Ns3e nq_s3 y_s3 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ output pull-down, two in series

Nps4a pd_s4 s3b vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ series pair, raises x while clk is low
Nps4b x_s4 clk4g pd_s4 vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ series pair, cuts x off while clk is high
Ns4a x_s4 s3b vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, keeps the load on d small
Nps4c y_s4 clk4g vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ precharges y in the low phase
Ns4b y_s4 x_s4 ny_s4 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ evaluates y within a few ps of clk
Ns4c ny_s4 clk4g vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ evaluates y within a few ps of clk
Nps4d s4 y_s4 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the output and the next stage
Ns4d s4 clk4g nq_s4 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ output pull-down, two in series
Ns4e nq_s4 y_s4 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ output pull-down, two in series

* capture on clk1g, newest symbol to q3
* q3 and q1 are the dynamic outputs of their flops and hold for the 500 ps low phase of clk1g.
Npc1a pd_c1 s1b vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ series pair, raises x while clk is low
Npc1b x_c1 clk1g pd_c1 vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ series pair, cuts x off while clk is high
Nc1a x_c1 s1b vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, keeps the load on d small
Npc1c y_c1 clk1g vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ precharges y in the low phase
Nc1b y_c1 x_c1 ny_c1 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ evaluates y within a few ps of clk
Nc1c ny_c1 clk1g vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ evaluates y within a few ps of clk
Npc1d q3 y_c1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the output and the next stage
Nc1d q3 clk1g nq_c1 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ output pull-down, two in series
Nc1e nq_c1 y_c1 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ output pull-down, two in series

Npc2a pd_c2 s2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ series pair, raises x while clk is low
Npc2b x_c2 clk1g pd_c2 vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ series pair, cuts x off while clk is high
Nc2a x_c2 s2 vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, keeps the load on d small
Npc2c y_c2 clk1g vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ precharges y in the low phase
Nc2b y_c2 x_c2 ny_c2 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ evaluates y within a few ps of clk
Nc2c ny_c2 clk1g vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ evaluates y within a few ps of clk
Npc2d c2b y_c2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the output and the next stage
Nc2d c2b clk1g nq_c2 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ output pull-down, two in series
Nc2e nq_c2 y_c2 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ output pull-down, two in series

Npc3a pd_c3 s3b vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ series pair, raises x while clk is low
Npc3b x_c3 clk1g pd_c3 vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ series pair, cuts x off while clk is high
Nc3a x_c3 s3b vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, keeps the load on d small
Npc3c y_c3 clk1g vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ precharges y in the low phase
Nc3b y_c3 x_c3 ny_c3 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ evaluates y within a few ps of clk
Nc3c ny_c3 clk1g vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ evaluates y within a few ps of clk
Npc3d q1 y_c3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the output and the next stage
Nc3d q1 clk1g nq_c3 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ output pull-down, two in series
Nc3e nq_c3 y_c3 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ output pull-down, two in series

Npc4a pd_c4 s4 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ series pair, raises x while clk is low
Npc4b x_c4 clk1g pd_c4 vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ series pair, cuts x off while clk is high
Nc4a x_c4 s4 vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08 $ one fin, keeps the load on d small
Npc4c y_c4 clk1g vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ precharges y in the low phase
Nc4b y_c4 x_c4 ny_c4 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ evaluates y within a few ps of clk
Nc4c ny_c4 clk1g vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ evaluates y within a few ps of clk
Npc4d c4b y_c4 vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the output and the next stage
Nc4d c4b clk1g nq_c4 vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ output pull-down, two in series
Nc4e nq_c4 y_c4 vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ output pull-down, two in series

* output inverters
Npo2 q2 c2b vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ one logic input and wire
No2 q2 c2b vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ one logic input and wire
Npo0 q0 c4b vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ one logic input and wire
No0 q0 c4b vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ one logic input and wire

* wire loads
Cw_x_s1 x_s1 vss {0.15f*cfactor}
Cw_y_s1 y_s1 vss {0.15f*cfactor}
Cw_pd_s1 pd_s1 vss {0.15f*cfactor}
Cw_ny_s1 ny_s1 vss {0.15f*cfactor}
Cw_nq_s1 nq_s1 vss {0.15f*cfactor}
Cw_s1b s1b vss {0.15f*cfactor}
Cw_x_s2 x_s2 vss {0.15f*cfactor}
Cw_y_s2 y_s2 vss {0.15f*cfactor}
Cw_pd_s2 pd_s2 vss {0.15f*cfactor}
Cw_ny_s2 ny_s2 vss {0.15f*cfactor}
Cw_nq_s2 nq_s2 vss {0.15f*cfactor}
Cw_s2 s2 vss {0.15f*cfactor}
Cw_x_s3 x_s3 vss {0.15f*cfactor}
Cw_y_s3 y_s3 vss {0.15f*cfactor}
Cw_pd_s3 pd_s3 vss {0.15f*cfactor}
Cw_ny_s3 ny_s3 vss {0.15f*cfactor}
Cw_nq_s3 nq_s3 vss {0.15f*cfactor}
Cw_s3b s3b vss {0.15f*cfactor}
Cw_x_s4 x_s4 vss {0.15f*cfactor}
Cw_y_s4 y_s4 vss {0.15f*cfactor}
Cw_pd_s4 pd_s4 vss {0.15f*cfactor}
Cw_ny_s4 ny_s4 vss {0.15f*cfactor}
Cw_nq_s4 nq_s4 vss {0.15f*cfactor}
Cw_s4 s4 vss {0.15f*cfactor}
Cw_x_c1 x_c1 vss {0.15f*cfactor}
Cw_y_c1 y_c1 vss {0.15f*cfactor}
Cw_pd_c1 pd_c1 vss {0.15f*cfactor}
Cw_ny_c1 ny_c1 vss {0.15f*cfactor}
Cw_nq_c1 nq_c1 vss {0.15f*cfactor}
Cw_q3 q3 vss {0.15f*cfactor}
Cw_x_c2 x_c2 vss {0.15f*cfactor}
Cw_y_c2 y_c2 vss {0.15f*cfactor}
Cw_pd_c2 pd_c2 vss {0.15f*cfactor}
Cw_ny_c2 ny_c2 vss {0.15f*cfactor}
Cw_nq_c2 nq_c2 vss {0.15f*cfactor}
Cw_c2b c2b vss {0.15f*cfactor}
Cw_x_c3 x_c3 vss {0.15f*cfactor}
Cw_y_c3 y_c3 vss {0.15f*cfactor}
Cw_pd_c3 pd_c3 vss {0.15f*cfactor}
Cw_ny_c3 ny_c3 vss {0.15f*cfactor}
Cw_nq_c3 nq_c3 vss {0.15f*cfactor}
Cw_q1 q1 vss {0.15f*cfactor}
Cw_x_c4 x_c4 vss {0.15f*cfactor}
Cw_y_c4 y_c4 vss {0.15f*cfactor}
Cw_pd_c4 pd_c4 vss {0.15f*cfactor}
Cw_ny_c4 ny_c4 vss {0.15f*cfactor}
Cw_nq_c4 nq_c4 vss {0.15f*cfactor}
Cw_c4b c4b vss {0.15f*cfactor}
Cw_q2 q2 vss {0.15f*cfactor}
Cw_q0 q0 vss {0.15f*cfactor}
.ends
