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
* p_k is p0 delayed by k/16 of the 1250 ps period, 50 ps edges
Vp0 src0 0 PWL(0 0 50p {vdd} 625p {vdd} 675p 0 1250p 0) r=0 td=1000.000p
Xbp0 src0 p0 vdd_buf 0 bench_buffer
Vp1 src1 0 PWL(0 0 50p {vdd} 625p {vdd} 675p 0 1250p 0) r=0 td=1078.125p
Xbp1 src1 p1 vdd_buf 0 bench_buffer
Vp2 src2 0 PWL(0 0 50p {vdd} 625p {vdd} 675p 0 1250p 0) r=0 td=1156.250p
Xbp2 src2 p2 vdd_buf 0 bench_buffer
Vp3 src3 0 PWL(0 0 50p {vdd} 625p {vdd} 675p 0 1250p 0) r=0 td=1234.375p
Xbp3 src3 p3 vdd_buf 0 bench_buffer
Vp4 src4 0 PWL(0 0 50p {vdd} 625p {vdd} 675p 0 1250p 0) r=0 td=1312.500p
Xbp4 src4 p4 vdd_buf 0 bench_buffer
Vp5 src5 0 PWL(0 0 50p {vdd} 625p {vdd} 675p 0 1250p 0) r=0 td=1390.625p
Xbp5 src5 p5 vdd_buf 0 bench_buffer
Vp6 src6 0 PWL(0 0 50p {vdd} 625p {vdd} 675p 0 1250p 0) r=0 td=1468.750p
Xbp6 src6 p6 vdd_buf 0 bench_buffer
Vp7 src7 0 PWL(0 0 50p {vdd} 625p {vdd} 675p 0 1250p 0) r=0 td=1546.875p
Xbp7 src7 p7 vdd_buf 0 bench_buffer
Vp8 src8 0 PWL(0 0 50p {vdd} 625p {vdd} 675p 0 1250p 0) r=0 td=1625.000p
Xbp8 src8 p8 vdd_buf 0 bench_buffer
Vp9 src9 0 PWL(0 0 50p {vdd} 625p {vdd} 675p 0 1250p 0) r=0 td=1703.125p
Xbp9 src9 p9 vdd_buf 0 bench_buffer
Vp10 src10 0 PWL(0 0 50p {vdd} 625p {vdd} 675p 0 1250p 0) r=0 td=1781.250p
Xbp10 src10 p10 vdd_buf 0 bench_buffer
Vp11 src11 0 PWL(0 0 50p {vdd} 625p {vdd} 675p 0 1250p 0) r=0 td=1859.375p
Xbp11 src11 p11 vdd_buf 0 bench_buffer
Vp12 src12 0 PWL(0 0 50p {vdd} 625p {vdd} 675p 0 1250p 0) r=0 td=1937.500p
Xbp12 src12 p12 vdd_buf 0 bench_buffer
Vp13 src13 0 PWL(0 0 50p {vdd} 625p {vdd} 675p 0 1250p 0) r=0 td=2015.625p
Xbp13 src13 p13 vdd_buf 0 bench_buffer
Vp14 src14 0 PWL(0 0 50p {vdd} 625p {vdd} 675p 0 1250p 0) r=0 td=2093.750p
Xbp14 src14 p14 vdd_buf 0 bench_buffer
Vp15 src15 0 PWL(0 0 50p {vdd} 625p {vdd} 675p 0 1250p 0) r=0 td=2171.875p
Xbp15 src15 p15 vdd_buf 0 bench_buffer

* GRAY CODE
* one code every 6.1 ns, which drifts against the 1250 ps clock period
* codes: 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 0 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0 15 0
Vg3 gsrc3 0 PWL(0 0 61.2000n 0 61.2500n {vdd} 110.0000n {vdd} 110.0500n 0 116.1000n 0 116.1500n {vdd} 164.9000n {vdd} 164.9500n 0 213.7000n 0 213.7500n {vdd} 219.8000n {vdd} 219.8500n 0)
Xbg3 gsrc3 g3 vdd_log 0 bench_buffer
Vg2 gsrc2 0 PWL(0 0 36.8000n 0 36.8500n {vdd} 85.6000n {vdd} 85.6500n 0 140.5000n 0 140.5500n {vdd} 189.3000n {vdd} 189.3500n 0)
Xbg2 gsrc2 g2 vdd_log 0 bench_buffer
Vg1 gsrc1 0 PWL(0 0 24.6000n 0 24.6500n {vdd} 49.0000n {vdd} 49.0500n 0 73.4000n 0 73.4500n {vdd} 97.8000n {vdd} 97.8500n 0 128.3000n 0 128.3500n {vdd} 152.7000n {vdd} 152.7500n 0 177.1000n 0 177.1500n {vdd} 201.5000n {vdd} 201.5500n 0)
Xbg1 gsrc1 g1 vdd_log 0 bench_buffer
Vg0 gsrc0 0 PWL(0 0 18.5000n 0 18.5500n {vdd} 30.7000n {vdd} 30.7500n 0 42.9000n 0 42.9500n {vdd} 55.1000n {vdd} 55.1500n 0 67.3000n 0 67.3500n {vdd} 79.5000n {vdd} 79.5500n 0 91.7000n 0 91.7500n {vdd} 103.9000n {vdd} 103.9500n 0 122.2000n 0 122.2500n {vdd} 134.4000n {vdd} 134.4500n 0 146.6000n 0 146.6500n {vdd} 158.8000n {vdd} 158.8500n 0 171.0000n 0 171.0500n {vdd} 183.2000n {vdd} 183.2500n 0 195.4000n 0 195.4500n {vdd} 207.6000n {vdd} 207.6500n 0)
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
* Device bypass would take about a further quarter off, but at ff_cold it leaves the
* operating point with every node near half supply, so it stays off.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 20p 225.9000n 0 100p
wrdata phasemux.txt v(p0) v(clk) v(int_a) v(div) v(g3) v(g2) v(g1) v(g0) v(vdd_mux)
wrdata phasemux_select.txt v(xmux.s0a) v(xmux.s0b) v(xmux.s1) v(xmux.s2) v(xmux.s3) v(xmux.s0a_n) v(xmux.s0b_n) v(xmux.s1_n) v(xmux.s2_n) v(xmux.s3_n) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(p11) v(p12) v(p13) v(p14) v(p15) v(xmux.n0_0) v(xmux.n0_1) v(xmux.n0_2) v(xmux.n0_3) v(xmux.n0_4) v(xmux.n0_5) v(xmux.n0_6) v(xmux.n0_7) v(xmux.m0) v(xmux.m1) v(xmux.m2) v(xmux.m3) v(xmux.n2_0) v(xmux.n2_1)
meas tran q_mux integ i(vmux) from=8.0000n to=18.0000n
meas tran q_buf integ i(vbuf) from=8.0000n to=18.0000n
meas tran q_gen integ i(vgen) from=8.0000n to=18.0000n
let supply = mean(v(vdd_mux))
let mux_energy_fj = -q_mux * supply / 8 * 1e15
let buffer_energy_fj = -q_buf * supply / 8 * 1e15
let clkgen_energy_fj = -q_gen * supply / 8 * 1e15
echo "mux_energy_fj = $&mux_energy_fj"
echo "buffer_energy_fj = $&buffer_energy_fj"
echo "clkgen_energy_fj = $&clkgen_energy_fj"
.endc
.end
