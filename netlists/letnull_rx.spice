.subckt letnull_rx pad ref ibias equ sync slip g3 g2 g1 g0
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ da_t7 da_t6 da_t5 da_t4 da_t3 da_t2 da_t1 da_t0
+ epa_t7 epa_t6 epa_t5 epa_t4 epa_t3 epa_t2 epa_t1 epa_t0
+ ena_t7 ena_t6 ena_t5 ena_t4 ena_t3 ena_t2 ena_t1 ena_t0
+ db_t7 db_t6 db_t5 db_t4 db_t3 db_t2 db_t1 db_t0
+ epb_t7 epb_t6 epb_t5 epb_t4 epb_t3 epb_t2 epb_t1 epb_t0
+ enb_t7 enb_t6 enb_t5 enb_t4 enb_t3 enb_t2 enb_t1 enb_t0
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
Xa rxo ref int_a rst_a equ smp_a ibias da_tp da_tn epa_tp epa_tn ena_tp ena_tn
+ da epa ena vdd vss letnull_rxhalf
Xb rxo ref int_b rst_b equ smp_b ibias db_tp db_tn epb_tp epb_tn enb_tp enb_tn
+ db epb enb vdd vss letnull_rxhalf

* TRIM DACS
* static, one for each sampler, placed beside its half
Xtda da_t7 da_t6 da_t5 da_t4 da_t3 da_t2 da_t1 da_t0 da_tp da_tn vdd vss letnull_trimdac
Xtepa epa_t7 epa_t6 epa_t5 epa_t4 epa_t3 epa_t2 epa_t1 epa_t0 epa_tp epa_tn vdd vss letnull_trimdac
Xtena ena_t7 ena_t6 ena_t5 ena_t4 ena_t3 ena_t2 ena_t1 ena_t0 ena_tp ena_tn vdd vss letnull_trimdac
Xtdb db_t7 db_t6 db_t5 db_t4 db_t3 db_t2 db_t1 db_t0 db_tp db_tn vdd vss letnull_trimdac
Xtepb epb_t7 epb_t6 epb_t5 epb_t4 epb_t3 epb_t2 epb_t1 epb_t0 epb_tp epb_tn vdd vss letnull_trimdac
Xtenb enb_t7 enb_t6 enb_t5 enb_t4 enb_t3 enb_t2 enb_t1 enb_t0 enb_tp enb_tn vdd vss letnull_trimdac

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
Cw_trim_da_tp da_tp vss 5f   $ each trim route, DAC into the drawn half, 50 um
Cw_trim_da_tn da_tn vss 5f
Cw_trim_epa_tp epa_tp vss 5f
Cw_trim_epa_tn epa_tn vss 5f
Cw_trim_ena_tp ena_tp vss 5f
Cw_trim_ena_tn ena_tn vss 5f
Cw_trim_db_tp db_tp vss 5f
Cw_trim_db_tn db_tn vss 5f
Cw_trim_epb_tp epb_tp vss 5f
Cw_trim_epb_tn epb_tn vss 5f
Cw_trim_enb_tp enb_tp vss 5f
Cw_trim_enb_tn enb_tn vss 5f
.ends letnull_rx
