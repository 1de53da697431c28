.subckt letnull_sampler inp inn clk t7 t6 t5 t4 t3 t2 t1 t0 q vdd vss

* INPUT PAIR AND TAIL
XMTAIL tail clk vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ stiff tail for input and trim pairs at high input common mode
XMINP xp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt pair, 4 fF input budget
XMINN xn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt pair, 4 fF input budget

* REGENERATION
XMLNP op on xp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt, regenerates at low common mode
XMLNN on op xn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt, regenerates at low common mode
XMLPP op on vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ cross-coupled pmos
XMLPN on op vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ cross-coupled pmos

* PRECHARGE
XMRSTP op clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output reset
XMRSTN on clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output reset
XMRSXP xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ internal reset, avoids memory
XMRSXN xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ internal reset, avoids memory

* TRIM PAIR
* The pair sits on the tail beside the input pair, and the ladders hold its gates.
* Sign switches in its sources held it off for the first 20 ps of a decision, so it ran in
* weak inversion and its share grew with temperature (+22 to +28 % of threshold/V0 at 125 C).
* Long devices lose gm with temperature like the integrator's V0, and the short input pair
* less so, which holds a code's threshold to V0 within 4 % from -40 to 125 C at tt.
XMTP xp tp tail vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=0.35 ad=1.624 as=1.624 pd=11.78 ps=11.78  $ long, gm follows V0; range 1.25 V0 at ff_cold
XMTN xn tn tail vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=0.35 ad=1.624 as=1.624 pd=11.78 ps=11.78  $ long, gm follows V0; range 1.25 V0 at ff_cold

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
XRNL7 cn7 ln vss sky130_fd_pr__res_high_po w=0.35 l=79.54  $ 2R with its head, less the driver's 260 ohm
XRNS0 nn0 nn1 vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRNS1 nn1 nn2 vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRNS2 nn2 nn3 vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRNS3 nn3 nn4 vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRNS4 nn4 nn5 vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRNS5 nn5 nn6 vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRNS6 nn6 ln vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRNT nn0 vss vss sky130_fd_pr__res_high_po w=0.35 l=79.80  $ 2R termination
XRNUP vdd ln vss sky130_fd_pr__res_high_po w=0.35 l=9.13  $ R/4, 10 kohm with its head

* LADDER P, GATE tp
XRPL0 cp0 np0 vss sky130_fd_pr__res_high_po w=0.35 l=79.54  $ 2R with its head, less the driver's 260 ohm
XRPL1 cp1 np1 vss sky130_fd_pr__res_high_po w=0.35 l=79.54  $ 2R with its head, less the driver's 260 ohm
XRPL2 cp2 np2 vss sky130_fd_pr__res_high_po w=0.35 l=79.54  $ 2R with its head, less the driver's 260 ohm
XRPL3 cp3 np3 vss sky130_fd_pr__res_high_po w=0.35 l=79.54  $ 2R with its head, less the driver's 260 ohm
XRPL4 cp4 np4 vss sky130_fd_pr__res_high_po w=0.35 l=79.54  $ 2R with its head, less the driver's 260 ohm
XRPL5 cp5 np5 vss sky130_fd_pr__res_high_po w=0.35 l=79.54  $ 2R with its head, less the driver's 260 ohm
XRPL6 cp6 np6 vss sky130_fd_pr__res_high_po w=0.35 l=79.54  $ 2R with its head, less the driver's 260 ohm
XRPL7 cp7 lp vss sky130_fd_pr__res_high_po w=0.35 l=79.54  $ 2R with its head, less the driver's 260 ohm
XRPS0 np0 np1 vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRPS1 np1 np2 vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRPS2 np2 np3 vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRPS3 np3 np4 vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRPS4 np4 np5 vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRPS5 np5 np6 vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRPS6 np6 lp vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRPT np0 vss vss sky130_fd_pr__res_high_po w=0.35 l=79.80  $ 2R termination
XRPUP vdd lp vss sky130_fd_pr__res_high_po w=0.35 l=9.13  $ R/4, 10 kohm with its head

* GATE FEEDS
* The trim gates must not follow the ladders within a half period. The clock edges kick the two
* gates unequally and the held difference adds to the trim; fed from the bare 4 kohm ladders the
* step fell 13 %. With the 8 kohm ladders the feed keeps 16 kohm to each gate.
XRNO ln tn vss sky130_fd_pr__res_high_po w=0.35 l=7.06  $ 8 kohm with its head
XRPO lp tp vss sky130_fd_pr__res_high_po w=0.35 l=7.06  $ 8 kohm with its head

* OUTPUT BUFFERS
XMBPN opi op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small, hides latch state
XMBPP opi op vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small, hides latch state
XMBNN oni on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small, hides latch state
XMBNP oni on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small, hides latch state

* OUTPUT LATCH
XMSETQ qb opi vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ overpowers the latch
XMRSTQ q oni vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ overpowers the latch
XMKQP q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives q up
XMKQN q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds through precharge
XMKBP qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ holds through precharge
XMKBN qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds through precharge

* WIRE ESTIMATES
Cw_inp inp vss 1f
Cw_inn inn vss 1f
Cw_clk clk vss 2f
Cw_xp xp vss 0.5f
Cw_xn xn vss 0.5f
Cw_op op vss 1f
Cw_on on vss 1f
Cw_q q vss 2f
Cw_qb qb vss 1f
Cw_ln ln vss 1f
Cw_lp lp vss 1f
Cw_tp tp vss 1f
Cw_tn tn vss 1f

* GATE HOLD
* The trim devices kick their gates at every clock edge. With the feeds the capacitors settle a
* 64-code step to 0.2 LSB in 9 ns at ss_hot.
XCGA tp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ about 50 fF
XCGB tn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ about 50 fF
.ends
