* Letnull lane, phase-detector runs: the receiver on the pads and selected clock of the main run

* Models, cells and parents with the receiver's replay variant, then the run's codes;
* scripts/lane.py writes these, the recorded waveforms and the replay sources into each run
* folder, so `ngspice -b lane_pd.sp` there reruns that run.
.include lane_models.spice
.include lane_sources.spice

* SUPPLIES
Vrx vdd_rx 0 {vdd}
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

* PADS AND SELECTED CLOCK
* The pads of the wire and its neighbours replayed, the data shifted in time, and the mux
* output as it was; the mux runs on the bench phases alone, so its output does not follow the
* data.
.include lane_replay.spice

* RECEIVER INPUTS OF THE NEIGHBOURS AND THE FORWARDED CLOCK
* They share the reference with the wire's own input.
Xinl l_pad ref l_rxo vdd_nb 0 letnull_rxin
Cl_rxo l_rxo 0 20f            $ neighbour receiver's integrators
Xinr r_pad ref r_rxo vdd_nb 0 letnull_rxin
Cr_rxo r_rxo 0 20f
Xinc ck_pad ref ck_rxo vdd_nb 0 letnull_rxin
Cck_rxo ck_rxo 0 20f

* RECEIVER
* These runs read the samplers, so the deserialisers stand in as the loads of their pins.
Xdut pad ref ibias equ sync slip selected
+ da_t7 da_t6 da_t5 da_t4 da_t3 da_t2 da_t1 da_t0
+ epa_t7 epa_t6 epa_t5 epa_t4 epa_t3 epa_t2 epa_t1 epa_t0
+ ena_t7 ena_t6 ena_t5 ena_t4 ena_t3 ena_t2 ena_t1 ena_t0
+ db_t7 db_t6 db_t5 db_t4 db_t3 db_t2 db_t1 db_t0
+ epb_t7 epb_t6 epb_t5 epb_t4 epb_t3 epb_t2 epb_t1 epb_t0
+ enb_t7 enb_t6 enb_t5 enb_t4 enb_t3 enb_t2 enb_t1 enb_t0
+ vdd_rx 0 letnull_rx_replay

.options klu

* Saved vectors, the stop time and the raw file's name
.include lane_run.spice
.end
