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
Rbias vdd_rx ibias {bias_ohms}  $ both halves' bias, the value of the block runs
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
+ da_s da_m6 da_m5 da_m4 da_m3 da_m2 da_m1 da_m0
+ epa_s epa_m6 epa_m5 epa_m4 epa_m3 epa_m2 epa_m1 epa_m0
+ ena_s ena_m6 ena_m5 ena_m4 ena_m3 ena_m2 ena_m1 ena_m0
+ db_s db_m6 db_m5 db_m4 db_m3 db_m2 db_m1 db_m0
+ epb_s epb_m6 epb_m5 epb_m4 epb_m3 epb_m2 epb_m1 epb_m0
+ enb_s enb_m6 enb_m5 enb_m4 enb_m3 enb_m2 enb_m1 enb_m0
+ vdd_rx 0 letnull_rx_replay

.options klu

* Saved vectors, the stop time and the raw file's name
.include lane_run.spice
.end
