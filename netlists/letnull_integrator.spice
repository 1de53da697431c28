.subckt letnull_integrator in ref int rst equ outp outn ibias vdd vss

* INPUT PAIR
XMIN dn in tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ low vt for tail headroom
XMREF dp ref tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ small, fast hand-over

* INTEGRATE SWITCHES
* The tail current reaches the outputs only through these switches, so the outputs are
* isolated from the pair during hold and precharge.
XMSN outn int dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ small charge injection
XMSP outp int dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAIL CURRENT
XMBIAS ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ diode, 1:4 mirror
XMTAIL tail ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ low vdsat, small drain
XMRTAIL tail rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ tail reset, also unbiased

* BIAS FILTER
* The tail swings from ground to its working point every window and kicks the mirror gate
* through its overlap. Without this capacitor the diode recovers over about one period and a
* one leaves 5 % of V0 on the next bit.
XCBIAS ibias vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14      $ about 400 fF

* PRECHARGE AND EQUALISE
XMPP outp rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58    $ settles in 475 ps
XMPN outn rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMEQ outp short outn vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ few mV at full current

* CONTROL
XMRN rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRP rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMQN1 short rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQN2 short equ vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQP1 qmid rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMQP2 short equ qmid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* INTEGRATION CAPACITORS
XCP outp vss sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6  $ about 28 fF, tops up to 51 fF
XCN outn vss sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6

* WIRE ESTIMATES
Cw_outp outp vss 6f
Cw_outn outn vss 6f
Cw_tail tail vss 1f
.ends
