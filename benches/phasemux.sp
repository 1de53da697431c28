Letnull phase mux through clkgen, every step up and down

* SUPPLIES
Vmux vdd_mux 0 {vdd}
Vgen vdd_gen 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vlog vdd_log 0 {vdd}
Vsync sync 0 {vdd}
Vslip slip 0 0

* BENCH BUFFER
.subckt bench_buffer in out vdd vss
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* PHASES
* p_k is p0 delayed by k/16 of the 1250 ps period: a sine squared by a tanh to 40 ps
* 10 to 90 % edges at the buffer input. PWL phases set 80 breakpoints a period and held
* the step near 8 ps.
Bp0 src0 0 V = {vdd} / 2 * (1 + tanh(11 * sin(5.026548e+09 * (time - 1.025000e-09))))
Xbp0 src0 p0 vdd_buf 0 bench_buffer
Bp1 src1 0 V = {vdd} / 2 * (1 + tanh(11 * sin(5.026548e+09 * (time - 1.103125e-09))))
Xbp1 src1 p1 vdd_buf 0 bench_buffer
Bp2 src2 0 V = {vdd} / 2 * (1 + tanh(11 * sin(5.026548e+09 * (time - 1.181250e-09))))
Xbp2 src2 p2 vdd_buf 0 bench_buffer
Bp3 src3 0 V = {vdd} / 2 * (1 + tanh(11 * sin(5.026548e+09 * (time - 1.259375e-09))))
Xbp3 src3 p3 vdd_buf 0 bench_buffer
Bp4 src4 0 V = {vdd} / 2 * (1 + tanh(11 * sin(5.026548e+09 * (time - 1.337500e-09))))
Xbp4 src4 p4 vdd_buf 0 bench_buffer
Bp5 src5 0 V = {vdd} / 2 * (1 + tanh(11 * sin(5.026548e+09 * (time - 1.415625e-09))))
Xbp5 src5 p5 vdd_buf 0 bench_buffer
Bp6 src6 0 V = {vdd} / 2 * (1 + tanh(11 * sin(5.026548e+09 * (time - 1.493750e-09))))
Xbp6 src6 p6 vdd_buf 0 bench_buffer
Bp7 src7 0 V = {vdd} / 2 * (1 + tanh(11 * sin(5.026548e+09 * (time - 1.571875e-09))))
Xbp7 src7 p7 vdd_buf 0 bench_buffer
Bp8 src8 0 V = {vdd} / 2 * (1 + tanh(11 * sin(5.026548e+09 * (time - 1.650000e-09))))
Xbp8 src8 p8 vdd_buf 0 bench_buffer
Bp9 src9 0 V = {vdd} / 2 * (1 + tanh(11 * sin(5.026548e+09 * (time - 1.728125e-09))))
Xbp9 src9 p9 vdd_buf 0 bench_buffer
Bp10 src10 0 V = {vdd} / 2 * (1 + tanh(11 * sin(5.026548e+09 * (time - 1.806250e-09))))
Xbp10 src10 p10 vdd_buf 0 bench_buffer
Bp11 src11 0 V = {vdd} / 2 * (1 + tanh(11 * sin(5.026548e+09 * (time - 1.884375e-09))))
Xbp11 src11 p11 vdd_buf 0 bench_buffer
Bp12 src12 0 V = {vdd} / 2 * (1 + tanh(11 * sin(5.026548e+09 * (time - 1.962500e-09))))
Xbp12 src12 p12 vdd_buf 0 bench_buffer
Bp13 src13 0 V = {vdd} / 2 * (1 + tanh(11 * sin(5.026548e+09 * (time - 2.040625e-09))))
Xbp13 src13 p13 vdd_buf 0 bench_buffer
Bp14 src14 0 V = {vdd} / 2 * (1 + tanh(11 * sin(5.026548e+09 * (time - 2.118750e-09))))
Xbp14 src14 p14 vdd_buf 0 bench_buffer
Bp15 src15 0 V = {vdd} / 2 * (1 + tanh(11 * sin(5.026548e+09 * (time - 2.196875e-09))))
Xbp15 src15 p15 vdd_buf 0 bench_buffer

* GRAY CODE
* one code every 6.1 ns, which drifts against the 1250 ps clock period
* codes: 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 0 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
Vg3 gsrc3 0 PWL(0 0 56.2000n 0 56.2500n {vdd} 105.0000n {vdd} 105.0500n 0 111.1000n 0 111.1500n {vdd} 159.9000n {vdd} 159.9500n 0)
Xbg3 gsrc3 g3 vdd_log 0 bench_buffer
Vg2 gsrc2 0 PWL(0 0 31.8000n 0 31.8500n {vdd} 80.6000n {vdd} 80.6500n 0 135.5000n 0 135.5500n {vdd} 184.3000n {vdd} 184.3500n 0)
Xbg2 gsrc2 g2 vdd_log 0 bench_buffer
Vg1 gsrc1 0 PWL(0 0 19.6000n 0 19.6500n {vdd} 44.0000n {vdd} 44.0500n 0 68.4000n 0 68.4500n {vdd} 92.8000n {vdd} 92.8500n 0 123.3000n 0 123.3500n {vdd} 147.7000n {vdd} 147.7500n 0 172.1000n 0 172.1500n {vdd} 196.5000n {vdd} 196.5500n 0)
Xbg1 gsrc1 g1 vdd_log 0 bench_buffer
Vg0 gsrc0 0 PWL(0 0 13.5000n 0 13.5500n {vdd} 25.7000n {vdd} 25.7500n 0 37.9000n 0 37.9500n {vdd} 50.1000n {vdd} 50.1500n 0 62.3000n 0 62.3500n {vdd} 74.5000n {vdd} 74.5500n 0 86.7000n 0 86.7500n {vdd} 98.9000n {vdd} 98.9500n 0 117.2000n 0 117.2500n {vdd} 129.4000n {vdd} 129.4500n 0 141.6000n 0 141.6500n {vdd} 153.8000n {vdd} 153.8500n 0 166.0000n 0 166.0500n {vdd} 178.2000n {vdd} 178.2500n 0 190.4000n 0 190.4500n {vdd} 202.6000n {vdd} 202.6500n 0)
Xbg0 gsrc0 g0 vdd_log 0 bench_buffer

* MUX AND CLOCK GENERATION
Xmux p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 g3 g2 g1 g0 clk vdd_mux 0 letnull_phasemux
Xgen clk sync slip int_a rst_a smp_a int_b rst_b smp_b div vdd_gen 0 letnull_clkgen

* CLKGEN LOADS
Cl_int_a int_a 0 15f
Cl_int_b int_b 0 15f
Cl_rst_a rst_a 0 25f
Cl_rst_b rst_b 0 25f
Cl_smp_a smp_a 0 60f
Cl_smp_b smp_b 0 60f
Cl_div div 0 30f

* SAVED VECTORS AND SOLVER
.save v(clk) v(int_a) v(div) v(g3) v(g2) v(g1) v(g0) v(vdd_mux) i(vmux) i(vbuf) i(vgen)
.save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(p11) v(p12) v(p13) v(p14) v(p15)
.save v(xmux.s0a) v(xmux.s0b) v(xmux.s1) v(xmux.s2) v(xmux.s3) v(xmux.s0a_n) v(xmux.s0b_n) v(xmux.s1_n) v(xmux.s2_n) v(xmux.s3_n)
.save v(xmux.n0_0) v(xmux.n0_1) v(xmux.n0_2) v(xmux.n0_3) v(xmux.n0_4) v(xmux.n0_5) v(xmux.n0_6) v(xmux.n0_7) v(xmux.m0) v(xmux.m1) v(xmux.m2) v(xmux.m3) v(xmux.n2_0) v(xmux.n2_1)
* Steps of at most 12 ps hold a code's int_a edges within 1 ps of each other at every corner,
* where 15 ps let them wander by up to 2 ps at ff_cold. Device bypass takes about a tenth off.
* With the PWL phases it left the operating point at ff_cold with every node near half supply,
* but with the sine phases the operating point holds at every corner.
.options klu bypass=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 20p 208.7000n 0 12p
wrdata phasemux.txt v(p0) v(clk) v(int_a) v(div) v(g3) v(g2) v(g1) v(g0) v(vdd_mux)
wrdata phasemux_select.txt v(xmux.s0a) v(xmux.s0b) v(xmux.s1) v(xmux.s2) v(xmux.s3) v(xmux.s0a_n) v(xmux.s0b_n) v(xmux.s1_n) v(xmux.s2_n) v(xmux.s3_n) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(p11) v(p12) v(p13) v(p14) v(p15) v(xmux.n0_0) v(xmux.n0_1) v(xmux.n0_2) v(xmux.n0_3) v(xmux.n0_4) v(xmux.n0_5) v(xmux.n0_6) v(xmux.n0_7) v(xmux.m0) v(xmux.m1) v(xmux.m2) v(xmux.m3) v(xmux.n2_0) v(xmux.n2_1)
* energy over one divider cycle of code 0
meas tran q_mux integ i(vmux) from=8.0000n to=13.0000n
meas tran q_buf integ i(vbuf) from=8.0000n to=13.0000n
meas tran q_gen integ i(vgen) from=8.0000n to=13.0000n
let supply = mean(v(vdd_mux))
let mux_energy_fj = -q_mux * supply / 4 * 1e15
let buffer_energy_fj = -q_buf * supply / 4 * 1e15
let clkgen_energy_fj = -q_gen * supply / 4 * 1e15
echo "mux_energy_fj = $&mux_energy_fj"
echo "buffer_energy_fj = $&buffer_energy_fj"
echo "clkgen_energy_fj = $&clkgen_energy_fj"
.endc
.end
