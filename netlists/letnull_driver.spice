.subckt letnull_driver in out vdd vss

* INPUT STAGE
XMP1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ input load about 4 fF
XMN1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.83 l=0.15 ad=0.241 as=0.241 pd=2.24 ps=2.24 $ with XMP1, trip point that evens the corners

* TAPER
XMP2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout about 4
XMN2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fanout about 4

* PREDRIVERS
* Each output device has its own predriver, so neither output edge waits for a shared gate to
* cross the skewed trip point of the output inverter. A rising pad follows the fall of gp
* (NMOS-limited) and a falling pad the rise of gn (PMOS-limited), and XMNP and XMPN set the two.
XMPP gp n2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 $ turns XMP4 off before XMN4 comes on
XMNP gp n2 vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58 m=2 $ sets the rising pad edge
XMPN gn n2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.1 l=0.15 ad=1.769 as=1.769 pd=12.78 ps=12.78 m=2 $ sets the falling pad edge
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
