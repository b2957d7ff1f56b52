* offset bench parser case: two small subcircuits
.subckt offset_pair inp inn out vdd vss
Nin out inp tail vss nmos_lvt l=20n nfin=12 asej=8.76e-15 adej=8.76e-15 psej=6.48e-07 pdej=6.48e-07 $ matched pair
Nref vdd inn tail vss nmos_lvt l=20n nfin=12
+ asej=8.76e-15 adej=8.76e-15 psej=6.48e-07 pdej=6.48e-07
Ntail tail vdd vss vss nmos_lvt l=20n nfin=16 m=2 asej=1.168e-14 adej=1.168e-14 psej=8.64e-07 pdej=8.64e-07
* a comment between devices
Rload vdd out {1k*rfactor}
Nload out out vdd vdd pmos_lvt l=20n nfin=2
Cw_out out vss {0.15f*cfactor}
.ends
.subckt offset_empty a b
Rab a b 1k
.ends
