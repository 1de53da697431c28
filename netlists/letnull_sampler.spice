.subckt letnull_sampler inp inn clk s m6 m5 m4 m3 m2 m1 m0 q vdd vss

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
* The pair sits on the tail beside the input pair, and the sign swaps its gate levels.
* Sign switches in its sources held it off for the first 20 ps of a decision, so it ran in
* weak inversion and its share grew with temperature (+22 to +28 % of threshold/V0 at 125 C).
* Long devices lose gm with temperature like the integrator's V0, and the short input pair
* less so, which holds a code's threshold to V0 within 4 % from -40 to 125 C at tt.
XMTP xp tp tail vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=0.35 ad=1.624 as=1.624 pd=11.78 ps=11.78  $ long, gm follows V0; range 1.25 V0 at ff_cold
XMTN xn tn tail vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=0.35 ad=1.624 as=1.624 pd=11.78 ps=11.78  $ long, gm follows V0; range 1.25 V0 at ff_cold

* SIGN
* s = 1 puts gb on the xp side, so the threshold rises with the code.
XMSIN sb s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ sign inverter
XMSIP sb s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ sign inverter
XMGAPP ga s tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static gate, small
XMGAPN ga sb tp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static gate, small
XMGBNP gb s tn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static gate, small
XMGBNN gb sb tn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static gate, small
XMGBPP gb sb tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static gate, small
XMGBPN gb s tp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static gate, small
XMGANP ga sb tn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static gate, small
XMGANN ga s tn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static gate, small

* CODE LADDERS
* The code pins drive ladder A directly, and the inverted bits drive ladder B, so ga rises and gb
* falls by 0.1 vdd times code/128 from 0.9 vdd. Short legs keep the ladders' body capacitance
* small: a carry settles in a few ns at ss_hot, where legs of 600 kohm took 90 ns. Each length
* counts the resistor's head, about 1 kohm, so 2R stays twice R.
XMI6N mb6 m6 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ on-resistance under 1 % of an 80 kohm leg
XMI6P mb6 m6 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02  $ on-resistance under 1 % of an 80 kohm leg
XMI5N mb5 m5 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ on-resistance under 1 % of an 80 kohm leg
XMI5P mb5 m5 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02  $ on-resistance under 1 % of an 80 kohm leg
XMI4N mb4 m4 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ on-resistance under 1 % of an 80 kohm leg
XMI4P mb4 m4 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02  $ on-resistance under 1 % of an 80 kohm leg
XMI3N mb3 m3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ on-resistance under 1 % of an 80 kohm leg
XMI3P mb3 m3 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02  $ on-resistance under 1 % of an 80 kohm leg
XMI2N mb2 m2 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ on-resistance under 1 % of an 80 kohm leg
XMI2P mb2 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02  $ on-resistance under 1 % of an 80 kohm leg
XMI1N mb1 m1 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ on-resistance under 1 % of an 80 kohm leg
XMI1P mb1 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02  $ on-resistance under 1 % of an 80 kohm leg
XMI0N mb0 m0 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ on-resistance under 1 % of an 80 kohm leg
XMI0P mb0 m0 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02  $ on-resistance under 1 % of an 80 kohm leg

* LADDER A, GATE ga
XRAL0 m0 na0 vss sky130_fd_pr__res_high_po w=0.35 l=79.80  $ 2R, 80 kohm with its head
XRAL1 m1 na1 vss sky130_fd_pr__res_high_po w=0.35 l=79.80  $ 2R, 80 kohm with its head
XRAL2 m2 na2 vss sky130_fd_pr__res_high_po w=0.35 l=79.80  $ 2R, 80 kohm with its head
XRAL3 m3 na3 vss sky130_fd_pr__res_high_po w=0.35 l=79.80  $ 2R, 80 kohm with its head
XRAL4 m4 na4 vss sky130_fd_pr__res_high_po w=0.35 l=79.80  $ 2R, 80 kohm with its head
XRAL5 m5 na5 vss sky130_fd_pr__res_high_po w=0.35 l=79.80  $ 2R, 80 kohm with its head
XRAL6 m6 la vss sky130_fd_pr__res_high_po w=0.35 l=79.80  $ 2R, 80 kohm with its head
XRAS0 na0 na1 vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRAS1 na1 na2 vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRAS2 na2 na3 vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRAS3 na3 na4 vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRAS4 na4 na5 vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRAS5 na5 la vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRAT na0 vss vss sky130_fd_pr__res_high_po w=0.35 l=79.80  $ 2R termination

* LADDER B, GATE gb
XRBL0 mb0 nb0 vss sky130_fd_pr__res_high_po w=0.35 l=79.80  $ 2R, 80 kohm with its head
XRBL1 mb1 nb1 vss sky130_fd_pr__res_high_po w=0.35 l=79.80  $ 2R, 80 kohm with its head
XRBL2 mb2 nb2 vss sky130_fd_pr__res_high_po w=0.35 l=79.80  $ 2R, 80 kohm with its head
XRBL3 mb3 nb3 vss sky130_fd_pr__res_high_po w=0.35 l=79.80  $ 2R, 80 kohm with its head
XRBL4 mb4 nb4 vss sky130_fd_pr__res_high_po w=0.35 l=79.80  $ 2R, 80 kohm with its head
XRBL5 mb5 nb5 vss sky130_fd_pr__res_high_po w=0.35 l=79.80  $ 2R, 80 kohm with its head
XRBL6 mb6 lb vss sky130_fd_pr__res_high_po w=0.35 l=79.80  $ 2R, 80 kohm with its head
XRBS0 nb0 nb1 vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRBS1 nb1 nb2 vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRBS2 nb2 nb3 vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRBS3 nb3 nb4 vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRBS4 nb4 nb5 vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRBS5 nb5 lb vss sky130_fd_pr__res_high_po w=0.35 l=39.41  $ R, 40 kohm with its head
XRBT nb0 vss vss sky130_fd_pr__res_high_po w=0.35 l=79.80  $ 2R termination

* GATE LEVELS
XRAUP vdd la vss sky130_fd_pr__res_high_po w=0.35 l=3.50  $ 4.4 kohm with its head, ga at 0.9 vdd at code 0, trim pair near the input pair's level
XRBUP vdd lb vss sky130_fd_pr__res_high_po w=0.35 l=4.05  $ 5.0 kohm with its head, gb equal at code 0
XRBDN lb vss vss sky130_fd_pr__res_high_po w=0.35 l=39.72  $ 40 kohm with its head, gb equal at code 0

* GATE FEEDS
* The trim gates must not follow the ladders within a half period. The clock edges kick the two
* gates unequally and the held difference adds to the trim; fed from the bare 4 kohm ladders the
* step fell 13 % and the range at ff_cold to 1.22 V0.
XRAO la ga vss sky130_fd_pr__res_high_po w=0.35 l=11.10  $ 12 kohm with its head, 16 kohm to the gate
XRBO lb gb vss sky130_fd_pr__res_high_po w=0.35 l=11.10  $ 12 kohm with its head, 16 kohm to the gate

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
Cw_ga ga vss 1f
Cw_gb gb vss 1f
Cw_tp tp vss 1f
Cw_tn tn vss 1f

* GATE HOLD
* The trim devices kick their gates at every clock edge. With the feeds the capacitors settle a
* 64-code step to 0.2 LSB in 13 ns at ss_hot.
XCGA tp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ about 50 fF
XCGB tn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ about 50 fF
.ends
