.subckt letnull_integrator in ref int rst equ outp outn ibias vdd vss

* INPUT PAIR
XMIN dn in tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=0.58   $ low vt for tail headroom, shared source
XMREF dp ref tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=0.58  $ small tail capacitance

* INTEGRATE SWITCHES
* PMOS switches run in triode, so the pair's drains sit at the outputs and a switch conducts
* from the middle of the int edge, not only near its top as an NMOS follower would.
XMSN dn intb outn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ a few mV drop at full current
XMSP dp intb outp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN1 intb int vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ strong fall opens the switches early
XMIP1 intb int vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ closes the switches before the samplers fire

* DUMP
* Outside the window the tail current flows to vdd, so the tail stays at its working point
* and no window starts with a kick from a collapsed tail. The drains are shorted meanwhile,
* or the drain of the last bit's side would start the next window a few tens of mV lower.
XMDN dn int vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ high vt lets go early on the int edge
XMDP dp int vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, sets the window length
XMDE dn int dp vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ no memory of the last bit

* TAIL CURRENT
XMBIAS ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ diode, 1:4 mirror
XMTAIL tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=0.58 as=1.16 pd=1.16 ps=8.58  $ two fingers, shared drain, small tail capacitance

* BIAS FILTER
XCBIAS ibias vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14      $ about 400 fF, holds the mirror gate

* PRECHARGE AND EQUALISE
XMPP outp rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58    $ settles in 475 ps
XMPN outn rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMEQR outp rstb outn vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ released with the precharge
XMEQ outp short outn vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ few mV at full current

* CONTROL
* The wide equaliser follows equ only. Released by rst through a series pair it stayed on for
* the first 150 ps of every window.
XMRN rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRP rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMQN short equ vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQP short equ vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* INTEGRATION CAPACITORS
XCP outp vss sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6  $ about 28 fF, tops up to 51 fF
XCN outn vss sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6

* WIRE ESTIMATES
Cw_outp outp vss 6f
Cw_outn outn vss 6f
Cw_tail tail vss 1f
Cw_intb intb vss 1f
.ends
