.subckt letnull_driver in out vdd vss

* INPUT STAGE
XMP1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input load about 5 fF, fanout 3
XMN1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ input load about 5 fF, fanout 3

* TAPER
* Sharp edges on n1 and n2 keep the trip points of the next stages, which move with the
* corner, from turning into a difference between ones and zeros.
XMP2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ fanout about 5 into the predrivers
XMN2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ fanout about 5 into the predrivers

* PREDRIVERS
* Each output device has its own predriver, so neither output edge waits for a shared gate to
* cross the skewed trip point of the output inverter. A rising pad follows the fall of gp
* (NMOS-limited) and a falling pad the rise of gn (PMOS-limited), and XMNP and XMPN set the two.
XMPP gp n2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 $ turns XMP4 off before XMN4 comes on
XMNP gp n2 vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=0.15 ad=1.523 as=1.523 pd=11.08 ps=11.08 m=2 $ sets when the pad rises, sized with XMPN for equal widths
XMPN gn n2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.1 l=0.15 ad=1.769 as=1.769 pd=12.78 ps=12.78 m=2 $ sets when the pad falls, sized with XMNP for equal widths
XMNN gn n2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ turns XMN4 off before XMP4 comes on

* OUTPUT STAGE
XMP4 drv gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=32 $ about 21 ohm on at tt
XMN4 drv gn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 $ about 19 ohm on at tt

* SERIES LEG
* Each leg is 59 ohm of poly heads plus 42 ohm of body, so the pair gives about 50 ohm.
XR1 drv out vss sky130_fd_pr__res_high_po w=5.73 l=0.5
XR2 drv out vss sky130_fd_pr__res_high_po w=5.73 l=0.5

* WIRE ESTIMATES
Cw_gp gp vss 7f
Cw_gn gn vss 4f
Cw_drv drv vss 15f
.ends letnull_driver
