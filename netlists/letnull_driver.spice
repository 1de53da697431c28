.subckt letnull_driver in out vdd vss

* INPUT STAGE
XMP1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ input load about 3 fF
XMN1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ input load about 3 fF

* TAPER
XMP2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout about 4
XMN2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fanout about 4
XMP3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=7 $ fanout about 4
XMN3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=3 $ fanout about 4

* OUTPUT STAGE
XMP4 drv n3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=32 $ about 21 ohm on at tt
XMN4 drv n3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 $ about 19 ohm on at tt

* SERIES LEG
* Each leg is 59 ohm of poly heads plus 42 ohm of body, so the pair gives about 50 ohm.
XR1 drv out vss sky130_fd_pr__res_high_po w=5.73 l=0.5
XR2 drv out vss sky130_fd_pr__res_high_po w=5.73 l=0.5

* WIRE ESTIMATES
Cw_n3 n3 vss 10f
Cw_drv drv vss 15f
.ends letnull_driver
