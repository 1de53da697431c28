.subckt letnull_integrator in ref int rst equ outp outn ibias vdd vss

* INPUT PAIR
XMIN dn in tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=1.16   $ low vt and wide, tail headroom for the mirror
XMREF dp ref tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=1.16  $ shared source, small tail capacitance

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
* The dumps are weak, so they let go early on the int edge and the pair integrates on its
* drains before the switches close; that start sets how much of a late neighbour is kept.
XMDN dn int vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.25 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ weak, gate area of 1/0.15 keeps the int load
XMDP dp int vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.25 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ weak, sets the window length
XMDE dn int dp vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ no memory of the last bit

* TAIL CURRENT
* Diode and tail are the same 1/0.25 um unit, so the ratio holds over temperature. A 1 um diode
* against 2 um tail fingers mirrored 5.2 at -40 C and 4.2 at 125 C, and V0 fell with it. At
* 0.18 um the tail's current moved 9 to 12 % between the drain voltages of a one and a zero, and
* ones kept level that zeros lost.
* ibias takes 5.75 uA from a constant reference and 450 kohm from the receiver supply for each
* half; the supply's part makes the tail current follow the samplers' trim step over supply, so
* a held Vref moves with V0 over supply. A constant current is not supported.
XMBIAS ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one unit, 1:4 mirror
XMTAIL tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=0.58 as=0.87 pd=1.16 ps=3.74  $ four unit fingers, two shared drains

* BIAS FILTER
XCBIAS ibias vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14      $ about 400 fF, holds the mirror gate

* PRECHARGE AND EQUALISE
XMPP outp rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58    $ settles in 475 ps
XMPN outn rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMEQR outp rstb outn vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ released with the precharge
XMEQ outp short outn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ few mV at full current

* CONTROL
* The wide equaliser follows equ only. Released by rst through a series pair it stayed on for
* the first 150 ps of every window.
XMRN rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRP rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMQN short equ vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQP short equ vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* INTEGRATION CAPACITORS
* The tail sits about 0.13 V higher during a one than during a zero, where the mirror gives
* it 7 to 9 % more current. outn integrates the ones, so it carries 8 % more capacitance and
* both signs ramp alike; otherwise a one keeps level that a zero loses next to a neighbour.
* In the drawn half the wiring, the pair's drains and the sampler inputs hold most of the
* integration capacitance, and more of it on outn, so the capacitors only set V0 and the balance.
XCP outp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.65  $ about 7.5 fF, V0 at ss_hot as with the wire estimates
XCN outn vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.45  $ about 5.5 fF, outn's wiring already carries the 8 %
.ends
