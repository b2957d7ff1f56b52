* tx_slice: transmitter from quarter-rate phases to the pad
.subckt tx_slice ck0_in ck90_in ck180_in ck270_in m0 m1 m2 m3 l0 l1 l2 l3 oe pad vdd vddq vss

* clocking and serialisers
Xclk ck0_in ck90_in ck180_in ck270_in ck0 ck90 ck180 ck270 vdd vss tx_clkbuf
Xser_msb m0 m1 m2 m3 ck0 ck90 ck180 ck270 msb vdd vss tx_ser4
Xser_lsb l0 l1 l2 l3 ck0 ck90 ck180 ck270 lsb vdd vss tx_ser4

* predrivers: two on the MSB stream, one on the LSB
Xpre_msb1 msb oe pu_n_msb1 pd_msb1 vddq vss tx_predrv
Xpre_msb2 msb oe pu_n_msb2 pd_msb2 vddq vss tx_predrv
Xpre_lsb lsb oe pu_n_lsb pd_lsb vddq vss tx_predrv

* matched stream load
* The LSB stream carries a second predriver's input stage, so that it switches as late as the MSB
* stream. Without it a step from level 2 to level 1 first rose toward level 3.
Nlsb_load_p lsb_load lsb vddq vddq pmos_lvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ same as the predriver input inverter
Nlsb_load_n lsb_load lsb vss vss nmos_lvt l=20n nfin=3 asej=2.19e-15 adej=2.19e-15 psej=1.62e-07 pdej=1.62e-07
Cw_lsb_load lsb_load vss {0.15f*cfactor}

* segments
Xseg_msb1 pu_n_msb1 pd_msb1 pad vddq vss tx_driver
Xseg_msb2 pu_n_msb2 pd_msb2 pad vddq vss tx_driver
Xseg_lsb pu_n_lsb pd_lsb pad vddq vss tx_driver

* Every other net here already carries the wire load of the block that drives it.
.ends
