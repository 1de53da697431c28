.subckt letnull_trace a_in v_in b_in a_out v_out b_out vss
* TEN SECTIONS OF 0.3 MM
X1 a_in v_in b_in a1 v1 b1 vss letnull_trace_section
X2 a1 v1 b1 a2 v2 b2 vss letnull_trace_section
X3 a2 v2 b2 a3 v3 b3 vss letnull_trace_section
X4 a3 v3 b3 a4 v4 b4 vss letnull_trace_section
X5 a4 v4 b4 a5 v5 b5 vss letnull_trace_section
X6 a5 v5 b5 a6 v6 b6 vss letnull_trace_section
X7 a6 v6 b6 a7 v7 b7 vss letnull_trace_section
X8 a7 v7 b7 a8 v8 b8 vss letnull_trace_section
X9 a8 v8 b8 a9 v9 b9 vss letnull_trace_section
X10 a9 v9 b9 a_out v_out b_out vss letnull_trace_section
.ends letnull_trace

.subckt letnull_trace_section a_l v_l b_l a_r v_r b_r vss
+ len=0.3 $ section length, mm
+ rdc=8.57 $ DC resistance per mm, sets 2.0 dB at 800 MHz
+ lext=0.31n $ external inductance per mm, 0.40 nH/mm with the internal part
+ cg=0.16p $ ground capacitance per mm
+ cc=0.02p $ coupling per mm to each neighbour, 12.5 % of cg
+ k=0.15 $ inductive coupling to each neighbour
+ fdiel=2g $ dielectric loss peak
+ tandiel=0.008 $ loss tangent at the peak

* Copper is referred to 25 C here, because ngspice's default tnom is 27 C.
.model letnull_cu r tc1=3.93e-3 tnom=25
* The dielectric-loss resistors model the oxide, not copper, so they carry no tempco.
.model letnull_oxide r tnom=25

* Each conductor is rdc in series with four R-L pairs and lext. The pairs are a fit of
* rdc*sqrt(1 + j*f/7.5GHz) within 0.6 % up to 60 GHz, which adds 0.09 nH/mm of internal
* inductance at low frequency and makes R rise with sqrt(f) above about 10 GHz.

* VICTIM
Rv0 v_l v0 letnull_cu r={rdc*len}
Rv1 v0 v1 letnull_cu r={0.1328*rdc*len}
Lv1 v0 v1 {2.113e-12*rdc*len}
Rv2 v1 v2 letnull_cu r={0.7571*rdc*len}
Lv2 v1 v2 {4.017e-12*rdc*len}
Rv3 v2 v3 letnull_cu r={0.4376*rdc*len}
Lv3 v2 v3 {0.6965e-12*rdc*len}
Rv4 v3 v4 letnull_cu r={7.167*rdc*len}
Lv4 v3 v4 {3.802e-12*rdc*len}
Lv v4 v_r {lext*len}

* NEIGHBOUR A
Ra0 a_l a0 letnull_cu r={rdc*len}
Ra1 a0 a1 letnull_cu r={0.1328*rdc*len}
La1 a0 a1 {2.113e-12*rdc*len}
Ra2 a1 a2 letnull_cu r={0.7571*rdc*len}
La2 a1 a2 {4.017e-12*rdc*len}
Ra3 a2 a3 letnull_cu r={0.4376*rdc*len}
La3 a2 a3 {0.6965e-12*rdc*len}
Ra4 a3 a4 letnull_cu r={7.167*rdc*len}
La4 a3 a4 {3.802e-12*rdc*len}
La a4 a_r {lext*len}

* NEIGHBOUR B
Rb0 b_l b0 letnull_cu r={rdc*len}
Rb1 b0 b1 letnull_cu r={0.1328*rdc*len}
Lb1 b0 b1 {2.113e-12*rdc*len}
Rb2 b1 b2 letnull_cu r={0.7571*rdc*len}
Lb2 b1 b2 {4.017e-12*rdc*len}
Rb3 b2 b3 letnull_cu r={0.4376*rdc*len}
Lb3 b2 b3 {0.6965e-12*rdc*len}
Rb4 b3 b4 letnull_cu r={7.167*rdc*len}
Lb4 b3 b4 {3.802e-12*rdc*len}
Lb b4 b_r {lext*len}

* MUTUAL INDUCTANCE
Kva Lv La {k}
Kvb Lv Lb {k}

* GROUND AND COUPLING CAPACITANCE, HALF AT EACH END
Cvl v_l vss {cg*len/2}
Cvr v_r vss {cg*len/2}
Cal a_l vss {cg*len/2}
Car a_r vss {cg*len/2}
Cbl b_l vss {cg*len/2}
Cbr b_r vss {cg*len/2}

Cval v_l a_l {cc*len/2}
Cvar v_r a_r {cc*len/2}
Cvbl v_l b_l {cc*len/2}
Cvbr v_r b_r {cc*len/2}

* DIELECTRIC LOSS
* Debye branches of 2*tandiel of the ground capacitance, peaking at fdiel.
Rvdl v_l vdl letnull_oxide r={1/(6.2831853*fdiel*tandiel*cg*len)}
Cvdl vdl vss {tandiel*cg*len}
Rvdr v_r vdr letnull_oxide r={1/(6.2831853*fdiel*tandiel*cg*len)}
Cvdr vdr vss {tandiel*cg*len}
Radl a_l adl letnull_oxide r={1/(6.2831853*fdiel*tandiel*cg*len)}
Cadl adl vss {tandiel*cg*len}
Radr a_r adr letnull_oxide r={1/(6.2831853*fdiel*tandiel*cg*len)}
Cadr adr vss {tandiel*cg*len}
Rbdl b_l bdl letnull_oxide r={1/(6.2831853*fdiel*tandiel*cg*len)}
Cbdl bdl vss {tandiel*cg*len}
Rbdr b_r bdr letnull_oxide r={1/(6.2831853*fdiel*tandiel*cg*len)}
Cbdr bdr vss {tandiel*cg*len}
.ends letnull_trace_section
