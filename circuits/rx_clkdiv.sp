* rx_clkdiv: divide-by-four with retimed reset
.subckt rx_clkdiv clk rst clk1g vdd vss

* clock complement
Nckp clkb clk vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nckn clkb clk vss vss nmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07

* reset retiming
* Flops are dynamic (no keepers), which holds at 4 GHz only; rst must be high whenever clk stops.
Nf1tmn rst clkb f1_m0 vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nf1tmp rst clk f1_m0 vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nf1imp f1_m1 f1_m0 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nf1imn f1_m1 f1_m0 vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nf1tsn f1_m1 clk f1_s0 vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nf1tsp f1_m1 clkb f1_s0 vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nf1isp rst_1 f1_s0 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nf1isn rst_1 f1_s0 vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nf2tmn rst_1 clkb f2_m0 vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nf2tmp rst_1 clk f2_m0 vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nf2imp f2_m1 f2_m0 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nf2imn f2_m1 f2_m0 vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nf2tsn f2_m1 clk f2_s0 vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nf2tsp f2_m1 clkb f2_s0 vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nf2isp rst_2 f2_s0 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nf2isn rst_2 f2_s0 vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08

* two-stage Johnson counter, cleared by the retimed reset
* After rst falls, clk1g first rises on the third rising edge of clk.
Nnrp1 nr_x count_b vdd vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nnrp2 count_a_d rst_2 nr_x vdd pmos_lvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07 $ series pair at twice the fins
Nnrn1 count_a_d count_b vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nnrn2 count_a_d rst_2 vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nfatmn count_a_d clkb fa_m0 vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nfatmp count_a_d clk fa_m0 vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nfaimp fa_m1 fa_m0 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nfaimn fa_m1 fa_m0 vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nfatsn fa_m1 clk fa_s0 vss nmos_slvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nfatsp fa_m1 clkb fa_s0 vdd pmos_slvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nfaisp count_a fa_s0 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nfaisn count_a fa_s0 vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nfbtmn count_a clkb fb_m0 vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nfbtmp count_a clk fb_m0 vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nfbimp fb_m1 fb_m0 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nfbimn fb_m1 fb_m0 vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nfbtsn fb_m1 clk fb_s0 vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nfbtsp fb_m1 clkb fb_s0 vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nfbisp count_b fb_s0 vdd vdd pmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08
Nfbisn count_b fb_s0 vss vss nmos_lvt l=20n nfin=1 asej=7.3e-16 adej=7.3e-16 psej=5.4e-08 pdej=5.4e-08

* output gate, held low by the raw reset
* The output is taken from the counter's slave node to keep gate delay short. That node floats only while
* clk is low, and rst is high whenever the clock is stopped.
Nonp1 on_x rst vdd vdd pmos_slvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nonp2 out_b fa_s0 on_x vdd pmos_slvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ series pair at twice the fins
Nonn1 out_b rst vss vss nmos_slvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07
Nonn2 out_b fa_s0 vss vss nmos_slvt l=20n nfin=2 asej=1.46e-15 adej=1.46e-15 psej=1.08e-07 pdej=1.08e-07

* placing delay
* Most of the delay is an ideal resistor into a gate, because resistor spread over corners (1.5x) is less
* than gate delay spread (1.8x) and the 60-100 ps window allows only 1.67x.
Rdelay out_b out_r {100k*rfactor}
Nob1p out_c out_r vdd vdd pmos_slvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nob1n out_c out_r vss vss nmos_slvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nob2p clk1g out_c vdd vdd pmos_slvt l=20n nfin=8 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07 $ eight deserialiser clk1g inputs and route
Nob2n clk1g out_c vss vss nmos_slvt l=20n nfin=8 asej=5.84e-15 adej=5.84e-15 psej=4.32e-07 pdej=4.32e-07

Cw_clkb clkb vss {0.15f*cfactor}
Cw_f1_m0 f1_m0 vss {0.15f*cfactor}
Cw_f1_m1 f1_m1 vss {0.15f*cfactor}
Cw_f1_s0 f1_s0 vss {0.15f*cfactor}
Cw_rst_1 rst_1 vss {0.15f*cfactor}
Cw_f2_m0 f2_m0 vss {0.15f*cfactor}
Cw_f2_m1 f2_m1 vss {0.15f*cfactor}
Cw_f2_s0 f2_s0 vss {0.15f*cfactor}
Cw_rst_2 rst_2 vss {0.15f*cfactor}
Cw_nr_x nr_x vss {0.15f*cfactor}
Cw_count_a_d count_a_d vss {0.15f*cfactor}
Cw_fa_m0 fa_m0 vss {0.15f*cfactor}
Cw_fa_m1 fa_m1 vss {0.15f*cfactor}
Cw_fa_s0 fa_s0 vss {0.15f*cfactor}
Cw_count_a count_a vss {0.15f*cfactor}
Cw_fb_m0 fb_m0 vss {0.15f*cfactor}
Cw_fb_m1 fb_m1 vss {0.15f*cfactor}
Cw_fb_s0 fb_s0 vss {0.15f*cfactor}
Cw_count_b count_b vss {0.15f*cfactor}
Cw_on_x on_x vss {0.15f*cfactor}
Cw_out_b out_b vss {0.15f*cfactor}
Cw_out_r out_r vss {0.15f*cfactor}
Cw_out_c out_c vss {0.15f*cfactor}
Cw_clk1g clk1g vss {0.15f*cfactor}
.ends
