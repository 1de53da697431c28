Letnull receiver half: PRBS7 eye at the sampling instant
.include ../netlists/letnull_integrator.spice
.include ../netlists/letnull_sampler.spice
.include ../netlists/letnull_rxhalf.spice
.include ../netlists/letnull_rxin.spice
.include ../netlists/letnull_trimdac.spice

* BENCH CELLS
.subckt bench_stage a y vdd vss wn=1 wp=2
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w='wp' l=0.15 ad='0.29*wp' as='0.29*wp' pd='2*wp+0.58' ps='2*wp+0.58'
XN y a vss vss sky130_fd_pr__nfet_01v8 w='wn' l=0.15 ad='0.29*wn' as='0.29*wn' pd='2*wn+0.58' ps='2*wn+0.58'
.ends bench_stage

* SUPPLIES
Vrx vdd_rx 0 {vdd}
Vbench vdd_b 0 {vdd}

* REFERENCE, BIAS AND CODE RAILS
Rref1 vdd_b ref 10k
Rref2 ref 0 10k
Cref ref 0 2p
Ibias vdd_rx ibias 5.75u   $ one half's share of the lane's bias
Rbias vdd_rx ibias 450k
Rhi code_hi vdd_b 100
Rlo code_lo 0 100
Requ equ 0 1k

* DATA
* PRBS7 at 1.6 Gb/s, one period repeated: the generator's sequence from seed 0x7f, begun at its
* second bit so that the period wraps inside a run of zeros. The delay puts the centre of every
* other bit on the centre of half A's window at the integrator input at tt.
Vdata src_d 0 pwl(
+ 0p 0 3100p 0 3150p {vdd} 3725p {vdd} 3775p 0 6850p 0 6900p {vdd} 8100p {vdd} 8150p 0 10600p 0
+ 10650p {vdd} 11225p {vdd} 11275p 0 11850p 0 11900p {vdd} 12475p {vdd} 12525p 0 14350p 0
+ 14400p {vdd} 16850p {vdd} 16900p 0 18100p 0 18150p {vdd} 18725p {vdd} 18775p 0 20600p 0
+ 20650p {vdd} 21225p {vdd} 21275p 0 21850p 0 21900p {vdd} 23100p {vdd} 23150p 0 24350p 0
+ 24400p {vdd} 26225p {vdd} 26275p 0 26850p 0 26900p {vdd} 27475p {vdd} 27525p 0 28100p 0
+ 28150p {vdd} 28725p {vdd} 28775p 0 29975p 0 30025p {vdd} 33100p {vdd} 33150p 0 33725p 0
+ 33775p {vdd} 34350p {vdd} 34400p 0 36850p 0 36900p {vdd} 38725p {vdd} 38775p 0 40600p 0
+ 40650p {vdd} 41225p {vdd} 41275p 0 42475p 0 42525p {vdd} 43100p {vdd} 43150p 0 44350p 0
+ 44400p {vdd} 45600p {vdd} 45650p 0 46225p 0 46275p {vdd} 47475p {vdd} 47525p 0 48100p 0
+ 48150p {vdd} 48725p {vdd} 48775p 0 49350p 0 49400p {vdd} 50600p {vdd} 50650p 0 51225p 0
+ 51275p {vdd} 53725p {vdd} 53775p 0 54350p 0 54400p {vdd} 55600p {vdd} 55650p 0 57475p 0
+ 57525p {vdd} 58725p {vdd} 58775p 0 59350p 0 59400p {vdd} 59975p {vdd} 60025p 0 61225p 0
+ 61275p {vdd} 61850p {vdd} 61900p 0 62475p 0 62525p {vdd} 64350p {vdd} 64400p 0 64975p 0
+ 65025p {vdd} 66850p {vdd} 66900p 0 68100p 0 68150p {vdd} 69350p {vdd} 69400p 0 70600p 0
+ 70650p {vdd} 71225p {vdd} 71275p 0 71850p 0 71900p {vdd} 72475p {vdd} 72525p 0 73100p 0
+ 73150p {vdd} 73725p {vdd} 73775p 0 74350p 0 74400p {vdd} 78725p {vdd} 78775p 0 79375p 0
+ ) r=0 td=1020p
Xbd1 src_d bd1 vdd_b 0 bench_stage wn=4 wp=8
Xbd2 bd1 tx_d vdd_b 0 bench_stage wn=20 wp=40   $ about 100 ohm, near the lane's driver
Rpad tx_d pad 200   $ stands in for the trace, pad edges of 110 to 130 ps at tt
Cpad pad 0 150f     $ pad and ESD capacitance
Xin pad ref in vdd_rx 0 letnull_rxin
Cw_in in 0 6f       $ route to both halves
Cin_b in 0 6f       $ other half's input device

* CLOCKS
* Pulses drive inverters sized as the clock generator's final drivers, into the loads that it
* drives, with the 50 % points and edge rates that it gives at tt. Relative to the
* rise of smp_a, int_a falls 22 ps before and rises 665 ps after, rst_a rises 131 ps after and
* falls 602 ps after, and smp_a falls 615 ps after.
Vint int_src 0 pulse({vdd} 0 1.7019n 110p 110p 460.4p 1.25n)
Vrst rst_src 0 pulse(0 {vdd} 1.6356n 110p 110p 668.1p 1.25n)
Vsmp smp_src 0 pulse({vdd} 0 1.0401n 90p 120p 505.3p 1.25n)
Xint int_src int_a vdd_b 0 bench_stage wn=2.4 wp=6     $ window driver
Xrst rst_src rst_a vdd_b 0 bench_stage wn=1.5 wp=4.5   $ precharge driver
Xsmp smp_src smp_a vdd_b 0 bench_stage wn=5 wp=12.5    $ sampler driver
Cw_int int_a 0 3f
Cw_rst rst_a 0 3f
Cflops rst_a 0 8f    $ clock generator's slip and sync flops
Cw_smp smp_a 0 5f
Cdes_b smp_a 0 36f   $ half B's three deserialisers

* TRIM DACS, LANE CODES OF HALF A AT TT
* d -1, ep +49, en -45; ladder code +m at 128 + m, -m at 127 - m
Rd7 d_t7 code_lo 1k
Rd6 d_t6 code_hi 1k
Rd5 d_t5 code_hi 1k
Rd4 d_t4 code_hi 1k
Rd3 d_t3 code_hi 1k
Rd2 d_t2 code_hi 1k
Rd1 d_t1 code_hi 1k
Rd0 d_t0 code_lo 1k
Rep7 ep_t7 code_hi 1k
Rep6 ep_t6 code_lo 1k
Rep5 ep_t5 code_hi 1k
Rep4 ep_t4 code_hi 1k
Rep3 ep_t3 code_lo 1k
Rep2 ep_t2 code_lo 1k
Rep1 ep_t1 code_lo 1k
Rep0 ep_t0 code_hi 1k
Ren7 en_t7 code_lo 1k
Ren6 en_t6 code_hi 1k
Ren5 en_t5 code_lo 1k
Ren4 en_t4 code_hi 1k
Ren3 en_t3 code_lo 1k
Ren2 en_t2 code_lo 1k
Ren1 en_t1 code_hi 1k
Ren0 en_t0 code_lo 1k
Xtd d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_tp d_tn vdd_rx 0 letnull_trimdac
Xtep ep_t7 ep_t6 ep_t5 ep_t4 ep_t3 ep_t2 ep_t1 ep_t0 ep_tp ep_tn vdd_rx 0 letnull_trimdac
Xten en_t7 en_t6 en_t5 en_t4 en_t3 en_t2 en_t1 en_t0 en_tp en_tn vdd_rx 0 letnull_trimdac
Cw_d_tp d_tp 0 5f     $ each trim route, DAC into the drawn half, 50 um
Cw_d_tn d_tn 0 5f
Cw_ep_tp ep_tp 0 5f
Cw_ep_tn ep_tn 0 5f
Cw_en_tp en_tp 0 5f
Cw_en_tn en_tn 0 5f

* RECEIVER HALF
Xdut in ref int_a rst_a equ smp_a ibias d_tp d_tn ep_tp ep_tn en_tp en_tn d ep en vdd_rx 0
+ letnull_rxhalf

* NEXT STAGES
Cdes_d d 0 7f     $ deserialiser input with its open pass gates
Cdes_ep ep 0 7f
Cdes_en en 0 7f
Cw_d d 0 2f
Cw_ep ep 0 2f
Cw_en en 0 2f

* RUN
* 135 windows, of which the post script skips the first 8, and the next sampler edge
.options klu
.save v(vdd_rx) v(src_d) v(pad) v(in) v(ref) v(int_a) v(rst_a) v(smp_a) v(xdut.outp) v(xdut.outn) v(d) v(ep) v(en)
.control
set num_threads=1
tran 20p 171.5n
write rxhalf.raw
rusage all
.endc
.end
