.subckt letnull_sampler inp inn clk tp tn q vdd vss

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
* Drawn, op/on and xp/xn carry 7.6 fF and 5.2 fF of wiring. With 0.84 um devices a decision
* left 40 to 130 mV between op and on at the next sampler edge at ss_hot, so every bit set the
* next one's threshold. Two fingers share each drain to keep the added load small.
XMRSTP op clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.58 ps=5.16  $ op/on within 0.8 mV at the next edge at ss_hot
XMRSTN on clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.58 ps=5.16  $ op/on within 0.8 mV at the next edge at ss_hot
XMRSXP xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16  $ xp/xn within 3 mV after a full decision at ss_hot
XMRSXN xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16  $ xp/xn within 3 mV after a full decision at ss_hot

* TRIM PAIR
* The pair sits on the tail beside the input pair, and the trim DAC's ladders hold its gates.
* Sign switches in its sources held it off for the first 20 ps of a decision, so it ran in
* weak inversion and its share grew with temperature (+22 to +28 % of threshold/V0 at 125 C).
* Long devices lose gm with temperature much as the integrator's V0 falls, and the short input
* pair less so. With the integrator's bias a held code's threshold stays within 4.5 % of its mean
* against the full-bit level of a lane on a driven pad from -40 to 125 C and 1.71 to 1.89 V at tt.
XMTP xp gp tail vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=0.35 ad=1.624 as=1.624 pd=11.78 ps=11.78  $ long, gm follows V0; range 1.25 V0 at ff_cold
XMTN xn gn tail vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=0.35 ad=1.624 as=1.624 pd=11.78 ps=11.78  $ long, gm follows V0; range 1.25 V0 at ff_cold

* GATE FEEDS
* The trim gates must not follow the ladders within a half period. The clock edges kick the two
* gates unequally and the held difference adds to the trim; fed from the bare 4 kohm ladders the
* step fell 13 %. With the 8 kohm ladders the feed keeps 16 kohm to each gate.
XRNO tn gn vss sky130_fd_pr__res_high_po w=0.35 l=7.06  $ 8 kohm with its head
XRPO tp gp vss sky130_fd_pr__res_high_po w=0.35 l=7.06  $ 8 kohm with its head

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

* GATE HOLD
* The trim devices kick their gates at every clock edge. With the feeds the capacitors settle a
* 64-code step to 0.2 LSB in 9 ns at ss_hot.
XCGA gp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ about 50 fF
XCGB gn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ about 50 fF
.ends
