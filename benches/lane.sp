* Letnull lane: one wire on transistors, both neighbours switching

* Models, cells and parents, then the run's sources and codes; scripts/lane.py writes both
* files into each run folder, so `ngspice -b lane.sp` there reruns that run.
.include lane_models.spice
.include lane_sources.spice

* SUPPLIES
Vrx vdd_rx 0 {vdd}
Vdrv vdd_drv 0 {vdd}
Vck vdd_ck 0 {vdd}
Vph vdd_ph 0 {vdd}
Vnb vdd_nb 0 {vdd}
Vbench vdd_b 0 {vdd}

* REFERENCE, BIAS AND CODE RAILS
Rref1 vdd_b ref {ref_ohms}
Rref2 ref 0 {ref_ohms}
Cref ref 0 2p
Ibias vdd_rx ibias {bias_amps}  $ both halves' bias, as in the block runs
Rbias vdd_rx ibias {bias_ohms}
Rhi code_hi vdd_b 100
Rlo code_lo 0 100
Rslip slip 0 1k
Requ equ 0 1k
Xsy1 sync_src sy1 vdd_b 0 bench_inv
Xsy2 sy1 sync vdd_b 0 bench_inv

* DATA AND NEIGHBOURS
Xbd1 src_d bd1 vdd_b 0 bench_inv
Xbd2 bd1 tx_d vdd_b 0 bench_inv
Xtxd tx_d pad_tx vdd_drv 0 letnull_driver
Xbl1 src_l bl1 vdd_b 0 bench_inv
Xbl2 bl1 tx_l vdd_b 0 bench_inv
Xtxl tx_l l_tx vdd_nb 0 letnull_driver
Xbr1 src_r br1 vdd_b 0 bench_inv
Xbr2 br1 tx_r vdd_b 0 bench_inv
Xtxr tx_r r_tx vdd_nb 0 letnull_driver
Xch l_tx pad_tx r_tx l_pad pad r_pad 0 letnull_channel
Xinl l_pad ref l_rxo vdd_nb 0 letnull_rxin
Cl_rxo l_rxo 0 20f            $ neighbour receiver's integrators
Xinr r_pad ref r_rxo vdd_nb 0 letnull_rxin
Cr_rxo r_rxo 0 20f

* FORWARDED CLOCK
Xbc1 src_c bc1 vdd_b 0 bench_inv
Xbc2 bc1 tx_c vdd_b 0 bench_inv
Xtxc tx_c ck_tx vdd_ck 0 letnull_driver
Rqa qa 0 75
Rqb qb 0 75
Xchc qa ck_tx qb qa_far ck_pad qb_far 0 letnull_channel
Xinc ck_pad ref ck_rxo vdd_nb 0 letnull_rxin
Cck_rxo ck_rxo 0 20f

* BENCH PHASES
Xph0 src_p0 p0 vdd_ph 0 bench_buf
Xph1 src_p1 p1 vdd_ph 0 bench_buf
Xph2 src_p2 p2 vdd_ph 0 bench_buf
Xph3 src_p3 p3 vdd_ph 0 bench_buf
Xph4 src_p4 p4 vdd_ph 0 bench_buf
Xph5 src_p5 p5 vdd_ph 0 bench_buf
Xph6 src_p6 p6 vdd_ph 0 bench_buf
Xph7 src_p7 p7 vdd_ph 0 bench_buf
Xph8 src_p8 p8 vdd_ph 0 bench_buf
Xph9 src_p9 p9 vdd_ph 0 bench_buf
Xph10 src_p10 p10 vdd_ph 0 bench_buf
Xph11 src_p11 p11 vdd_ph 0 bench_buf
Xph12 src_p12 p12 vdd_ph 0 bench_buf
Xph13 src_p13 p13 vdd_ph 0 bench_buf
Xph14 src_p14 p14 vdd_ph 0 bench_buf
Xph15 src_p15 p15 vdd_ph 0 bench_buf

* RECEIVER
Xdut pad ref ibias equ sync slip g3 g2 g1 g0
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
+ div vdd_rx 0 letnull_rx

* LOGIC INPUTS
Cq_da3 da_q3 0 5f
Cq_da2 da_q2 0 5f
Cq_da1 da_q1 0 5f
Cq_da0 da_q0 0 5f
Cq_epa3 epa_q3 0 5f
Cq_epa2 epa_q2 0 5f
Cq_epa1 epa_q1 0 5f
Cq_epa0 epa_q0 0 5f
Cq_ena3 ena_q3 0 5f
Cq_ena2 ena_q2 0 5f
Cq_ena1 ena_q1 0 5f
Cq_ena0 ena_q0 0 5f
Cq_db3 db_q3 0 5f
Cq_db2 db_q2 0 5f
Cq_db1 db_q1 0 5f
Cq_db0 db_q0 0 5f
Cq_epb3 epb_q3 0 5f
Cq_epb2 epb_q2 0 5f
Cq_epb1 epb_q1 0 5f
Cq_epb0 epb_q0 0 5f
Cq_enb3 enb_q3 0 5f
Cq_enb2 enb_q2 0 5f
Cq_enb1 enb_q1 0 5f
Cq_enb0 enb_q0 0 5f
Cdiv_logic div 0 5f

* Gmin stepping fails on this deck and source stepping then finds the operating point, about
* 20 s a run. Source stepping alone failed at one bias value, so gmin stepping stays on.
.options klu

* Saved vectors, the stop time and the raw file's name
.include lane_run.spice
.end
