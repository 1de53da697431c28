.subckt letnull_rx pad ref ibias equ sync slip g3 g2 g1 g0
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ da_s da_m6 da_m5 da_m4 da_m3 da_m2 da_m1 da_m0
+ epa_s epa_m6 epa_m5 epa_m4 epa_m3 epa_m2 epa_m1 epa_m0
+ ena_s ena_m6 ena_m5 ena_m4 ena_m3 ena_m2 ena_m1 ena_m0
+ db_s db_m6 db_m5 db_m4 db_m3 db_m2 db_m1 db_m0
+ epb_s epb_m6 epb_m5 epb_m4 epb_m3 epb_m2 epb_m1 epb_m0
+ enb_s enb_m6 enb_m5 enb_m4 enb_m3 enb_m2 enb_m1 enb_m0
+ da_q3 da_q2 da_q1 da_q0
+ epa_q3 epa_q2 epa_q1 epa_q0
+ ena_q3 ena_q2 ena_q1 ena_q0
+ db_q3 db_q2 db_q1 db_q0
+ epb_q3 epb_q2 epb_q1 epb_q0
+ enb_q3 enb_q2 enb_q1 enb_q0
+ div vdd vss

* INPUT
Xin pad ref rxo vdd vss letnull_rxin

* CLOCKS
Xmux p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 g3 g2 g1 g0 clk vdd vss letnull_phasemux
Xgen clk sync slip int_a rst_a smp_a int_b rst_b smp_b div vdd vss letnull_clkgen

* HALVES
Xa rxo ref int_a rst_a equ smp_a ibias
+ da_s da_m6 da_m5 da_m4 da_m3 da_m2 da_m1 da_m0
+ epa_s epa_m6 epa_m5 epa_m4 epa_m3 epa_m2 epa_m1 epa_m0
+ ena_s ena_m6 ena_m5 ena_m4 ena_m3 ena_m2 ena_m1 ena_m0
+ da epa ena vdd vss letnull_rxhalf
Xb rxo ref int_b rst_b equ smp_b ibias
+ db_s db_m6 db_m5 db_m4 db_m3 db_m2 db_m1 db_m0
+ epb_s epb_m6 epb_m5 epb_m4 epb_m3 epb_m2 epb_m1 epb_m0
+ enb_s enb_m6 enb_m5 enb_m4 enb_m3 enb_m2 enb_m1 enb_m0
+ db epb enb vdd vss letnull_rxhalf

* DESERIALISERS
* each half is shifted by the other half's sampler clock, mid-way through its valid data
Xsda da smp_b div da_q3 da_q2 da_q1 da_q0 vdd vss letnull_deser
Xsepa epa smp_b div epa_q3 epa_q2 epa_q1 epa_q0 vdd vss letnull_deser
Xsena ena smp_b div ena_q3 ena_q2 ena_q1 ena_q0 vdd vss letnull_deser
Xsdb db smp_a div db_q3 db_q2 db_q1 db_q0 vdd vss letnull_deser
Xsepb epb smp_a div epb_q3 epb_q2 epb_q1 epb_q0 vdd vss letnull_deser
Xsenb enb smp_a div enb_q3 enb_q2 enb_q1 enb_q0 vdd vss letnull_deser

* WIRE ESTIMATES
Cw_rxo rxo vss 6f     $ input to both integrators, 40 um
Cw_clk clk vss 3f     $ mux to clock generator
Cw_int_a int_a vss 3f
Cw_int_b int_b vss 3f
Cw_rst_a rst_a vss 3f
Cw_rst_b rst_b vss 3f
Cw_smp_a smp_a vss 5f $ also reaches three deserialisers
Cw_smp_b smp_b vss 5f
Cw_div div vss 8f     $ six deserialisers, 60 um
Cw_da da vss 2f
Cw_epa epa vss 2f
Cw_ena ena vss 2f
Cw_db db vss 2f
Cw_epb epb vss 2f
Cw_enb enb vss 2f
.ends letnull_rx
