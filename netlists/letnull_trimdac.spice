.subckt letnull_trimdac t7 t6 t5 t4 t3 t2 t1 t0 tp tn vdd vss

* LADDER DRIVERS
* The pins carry the ladder code in offset binary, which the logic forms from sign and magnitude.
* Every leg has a driver of its own, so both ladders see the same on-resistance: t_i drives cp_i
* through one inverter and cn_i through two.
XMDN7N cn7 cp7 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ on-resistance under 1 % of an 80 kohm leg
XMDN7P cn7 cp7 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02  $ on-resistance under 1 % of an 80 kohm leg
XMDP7N cp7 t7 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ on-resistance under 1 % of an 80 kohm leg
XMDP7P cp7 t7 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02  $ on-resistance under 1 % of an 80 kohm leg
XMDN6N cn6 cp6 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ on-resistance under 1 % of an 80 kohm leg
XMDN6P cn6 cp6 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02  $ on-resistance under 1 % of an 80 kohm leg
XMDP6N cp6 t6 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ on-resistance under 1 % of an 80 kohm leg
XMDP6P cp6 t6 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02  $ on-resistance under 1 % of an 80 kohm leg
XMDN5N cn5 cp5 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ on-resistance under 1 % of an 80 kohm leg
XMDN5P cn5 cp5 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02  $ on-resistance under 1 % of an 80 kohm leg
XMDP5N cp5 t5 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ on-resistance under 1 % of an 80 kohm leg
XMDP5P cp5 t5 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02  $ on-resistance under 1 % of an 80 kohm leg
XMDN4N cn4 cp4 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ on-resistance under 1 % of an 80 kohm leg
XMDN4P cn4 cp4 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02  $ on-resistance under 1 % of an 80 kohm leg
XMDP4N cp4 t4 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ on-resistance under 1 % of an 80 kohm leg
XMDP4P cp4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02  $ on-resistance under 1 % of an 80 kohm leg
XMDN3N cn3 cp3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ on-resistance under 1 % of an 80 kohm leg
XMDN3P cn3 cp3 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02  $ on-resistance under 1 % of an 80 kohm leg
XMDP3N cp3 t3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ on-resistance under 1 % of an 80 kohm leg
XMDP3P cp3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02  $ on-resistance under 1 % of an 80 kohm leg
XMDN2N cn2 cp2 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ on-resistance under 1 % of an 80 kohm leg
XMDN2P cn2 cp2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02  $ on-resistance under 1 % of an 80 kohm leg
XMDP2N cp2 t2 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ on-resistance under 1 % of an 80 kohm leg
XMDP2P cp2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02  $ on-resistance under 1 % of an 80 kohm leg
XMDN1N cn1 cp1 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ on-resistance under 1 % of an 80 kohm leg
XMDN1P cn1 cp1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02  $ on-resistance under 1 % of an 80 kohm leg
XMDP1N cp1 t1 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ on-resistance under 1 % of an 80 kohm leg
XMDP1P cp1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02  $ on-resistance under 1 % of an 80 kohm leg
XMDN0N cn0 cp0 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ on-resistance under 1 % of an 80 kohm leg
XMDN0P cn0 cp0 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02  $ on-resistance under 1 % of an 80 kohm leg
XMDP0N cp0 t0 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ on-resistance under 1 % of an 80 kohm leg
XMDP0P cp0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02  $ on-resistance under 1 % of an 80 kohm leg

* CODE LADDERS
* Two equal 8-bit R-2R ladders, each pulled up by R/4: tn rises from 0.8 vdd and tp falls from
* vdd by 0.2 vdd over the 256 ladder codes, so at -0 and +0 both sit half a step either side of
* 0.9 vdd. Each length counts the resistor's head, about 1 kohm. A leg is 2R less its driver's
* on-resistance; at a full 2R the step from -0 to +0, where every bit changes, was 0.27 LSB short.
* Short legs keep the body capacitance small: legs of 600 kohm took 90 ns to settle a carry at ss_hot.

* LADDER N, GATE tn
XRNL0 cn0 nn0 vss sky130_fd_pr__res_high_po w=0.35 l=79.54  $ 2R with its head, less the driver's 260 ohm
XRNL1 cn1 nn1 vss sky130_fd_pr__res_high_po w=0.35 l=79.54  $ 2R with its head, less the driver's 260 ohm
XRNL2 cn2 nn2 vss sky130_fd_pr__res_high_po w=0.35 l=79.54  $ 2R with its head, less the driver's 260 ohm
XRNL3 cn3 nn3 vss sky130_fd_pr__res_high_po w=0.35 l=79.54  $ 2R with its head, less the driver's 260 ohm
XRNL4 cn4 nn4 vss sky130_fd_pr__res_high_po w=0.35 l=79.54  $ 2R with its head, less the driver's 260 ohm
XRNL5 cn5 nn5 vss sky130_fd_pr__res_high_po w=0.35 l=79.54  $ 2R with its head, less the driver's 260 ohm
XRNL6 cn6 nn6 vss sky130_fd_pr__res_high_po w=0.35 l=79.54  $ 2R with its head, less the driver's 260 ohm
XRNL7 cn7 tn vss sky130_fd_pr__res_high_po w=0.35 l=79.54  $ 2R with its head, less the driver's 260 ohm
XRNS0 nn0 nn1 vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRNS1 nn1 nn2 vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRNS2 nn2 nn3 vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRNS3 nn3 nn4 vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRNS4 nn4 nn5 vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRNS5 nn5 nn6 vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRNS6 nn6 tn vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRNT nn0 vss vss sky130_fd_pr__res_high_po w=0.35 l=79.80  $ 2R termination
XRNUP vdd tn vss sky130_fd_pr__res_high_po w=0.35 l=9.13  $ R/4, 10 kohm with its head

* LADDER P, GATE tp
XRPL0 cp0 np0 vss sky130_fd_pr__res_high_po w=0.35 l=79.54  $ 2R with its head, less the driver's 260 ohm
XRPL1 cp1 np1 vss sky130_fd_pr__res_high_po w=0.35 l=79.54  $ 2R with its head, less the driver's 260 ohm
XRPL2 cp2 np2 vss sky130_fd_pr__res_high_po w=0.35 l=79.54  $ 2R with its head, less the driver's 260 ohm
XRPL3 cp3 np3 vss sky130_fd_pr__res_high_po w=0.35 l=79.54  $ 2R with its head, less the driver's 260 ohm
XRPL4 cp4 np4 vss sky130_fd_pr__res_high_po w=0.35 l=79.54  $ 2R with its head, less the driver's 260 ohm
XRPL5 cp5 np5 vss sky130_fd_pr__res_high_po w=0.35 l=79.54  $ 2R with its head, less the driver's 260 ohm
XRPL6 cp6 np6 vss sky130_fd_pr__res_high_po w=0.35 l=79.54  $ 2R with its head, less the driver's 260 ohm
XRPL7 cp7 tp vss sky130_fd_pr__res_high_po w=0.35 l=79.54  $ 2R with its head, less the driver's 260 ohm
XRPS0 np0 np1 vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRPS1 np1 np2 vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRPS2 np2 np3 vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRPS3 np3 np4 vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRPS4 np4 np5 vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRPS5 np5 np6 vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRPS6 np6 tp vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRPT np0 vss vss sky130_fd_pr__res_high_po w=0.35 l=79.80  $ 2R termination
XRPUP vdd tp vss sky130_fd_pr__res_high_po w=0.35 l=9.13  $ R/4, 10 kohm with its head

* WIRE ESTIMATES
Cw_tp tp vss 1f
Cw_tn tn vss 1f
.ends letnull_trimdac
