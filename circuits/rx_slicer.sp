* rx_slicer: StrongARM comparator with NAND SR latch
.subckt rx_slicer inp inn clk q qb vdd vss params: wire_factor=2

* strongarm, evaluates while clk is high
Ntail tail clk vss vss nmos_lvt l=20n nfin=20 asej=1.46e-14 adej=1.46e-14 psej=1.08e-06 pdej=1.08e-06 $ tail strength sets the regeneration start, 19 ps to decision at ss
Ninp xp inp tail vss nmos_lvt l=20n nfin=12 asej=8.76e-15 adej=8.76e-15 psej=6.48e-07 pdej=6.48e-07 $ 3 mV sigma per side, about 4 mV differential before trim
Ninn xn inn tail vss nmos_lvt l=20n nfin=12 asej=8.76e-15 adej=8.76e-15 psej=6.48e-07 pdej=6.48e-07 $ matches Ninp
Nregp setb resetb xp vss nmos_slvt l=20n nfin=10 asej=7.3e-15 adej=7.3e-15 psej=5.4e-07 pdej=5.4e-07 $ slvt for fast regeneration at ss
Nregn resetb setb xn vss nmos_slvt l=20n nfin=10 asej=7.3e-15 adej=7.3e-15 psej=5.4e-07 pdej=5.4e-07 $ matches Nregp
Npregp setb resetb vdd vdd pmos_slvt l=20n nfin=6 asej=4.38e-15 adej=4.38e-15 psej=3.24e-07 pdej=3.24e-07 $ restores the losing side to vdd
Npregn resetb setb vdd vdd pmos_slvt l=20n nfin=6 asej=4.38e-15 adej=4.38e-15 psej=3.24e-07 pdej=3.24e-07 $ matches Npregp

* precharge
Nppres setb clk vdd vdd pmos_lvt l=20n nfin=3 asej=2.19e-15 adej=2.19e-15 psej=1.62e-07 pdej=1.62e-07 $ precharge within the 125 ps low phase at ss
Npprer resetb clk vdd vdd pmos_lvt l=20n nfin=3 asej=2.19e-15 adej=2.19e-15 psej=1.62e-07 pdej=1.62e-07 $ matches Nppres
Npprep xp clk vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ clears xp so no memory carries into the next decision
Nppren xn clk vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ matches Npprep

* nand sr latch, setb sets q
Npq1 q setb vdd vdd pmos_slvt l=20n nfin=10 asej=7.3e-15 adej=7.3e-15 psej=5.4e-07 pdej=5.4e-07 $ first output into four DFE gates and the deserialiser
Npq2 q qb vdd vdd pmos_slvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ holding only, kept small to lose the fight quickly
Nq1 q qb sq vss nmos_slvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07 $ second output through the stack, 19 ps latch at ss
Nq2 sq setb vss vss nmos_slvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07 $ matches Nq1
Npqb1 qb resetb vdd vdd pmos_slvt l=20n nfin=10 asej=7.3e-15 adej=7.3e-15 psej=5.4e-07 pdej=5.4e-07 $ matches Npq1
Npqb2 qb q vdd vdd pmos_slvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ matches Npq2
Nqb1 qb q sqb vss nmos_slvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07 $ matches Nq1
Nqb2 sqb resetb vss vss nmos_slvt l=20n nfin=16 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07 $ matches Nq1

* wire loads, times wire_factor
Cw_tail tail vss {0.15f*cfactor*wire_factor}
Cw_xp xp vss {0.15f*cfactor*wire_factor}
Cw_xn xn vss {0.15f*cfactor*wire_factor}
Cw_setb setb vss {0.15f*cfactor*wire_factor}
Cw_resetb resetb vss {0.15f*cfactor*wire_factor}
Cw_sq sq vss {0.15f*cfactor*wire_factor}
Cw_sqb sqb vss {0.15f*cfactor*wire_factor}
Cw_q q vss {0.15f*cfactor*wire_factor}
Cw_qb qb vss {0.15f*cfactor*wire_factor}
.ends
