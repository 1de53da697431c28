.subckt letnull_rxin pad ref out vdd vss

* COMPENSATED DIVIDER
* Resistor and capacitor ratios are both one fifth, so the pad's DC level passes with no
* baseline wander. At one sixth the pair still steered over most of the received edge and an
* isolated bit lost 0.11 V0 at ff_cold; at one third the tail moved 0.27 V between a one and
* a zero, and ones kept level that zeros lost. The top leg is two 200 kOhm units in series,
* and XCMID cancels the dip that the poly body capacitance at their joint would cause near
* 30 MHz.
XCTOP pad out sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7      $ about 30 fF, sets pad load
XCBOT out vss sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6       $ divider bottom with pair gates
XRTOPA pad mid vss sky130_fd_pr__res_high_po w=0.35 l=215 $ 200 kOhm unit
XRTOPB mid out vss sky130_fd_pr__res_high_po w=0.35 l=215 $ 200 kOhm unit
XCMID pad mid sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68     $ twice the body cap at mid
XRBOT out ref vss sky130_fd_pr__res_high_po w=0.35 l=107  $ DC bias from ref, ratio 0.200 with its heads

* REF FILTER
XCREF ref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10        $ absorbs pair gate kicks

* WIRE ESTIMATES
Cw_out out vss 8f
Cw_ref ref vss 6f
.ends
