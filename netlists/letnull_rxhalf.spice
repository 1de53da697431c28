.subckt letnull_rxhalf in ref int rst equ smp ibias
+ d_s d_m6 d_m5 d_m4 d_m3 d_m2 d_m1 d_m0
+ ep_s ep_m6 ep_m5 ep_m4 ep_m3 ep_m2 ep_m1 ep_m0
+ en_s en_m6 en_m5 en_m4 en_m3 en_m2 en_m1 en_m0
+ d ep en vdd vss

* INTEGRATOR
Xint in ref int rst equ outp outn ibias vdd vss letnull_integrator

* SAMPLERS
Xd outp outn smp d_s d_m6 d_m5 d_m4 d_m3 d_m2 d_m1 d_m0 d vdd vss letnull_sampler
Xep outp outn smp ep_s ep_m6 ep_m5 ep_m4 ep_m3 ep_m2 ep_m1 ep_m0 ep vdd vss letnull_sampler
Xen outp outn smp en_s en_m6 en_m5 en_m4 en_m3 en_m2 en_m1 en_m0 en vdd vss letnull_sampler

* WIRE ESTIMATES
Cw_outp outp vss 4f   $ integrator to three samplers, 20 um
Cw_outn outn vss 4f   $ integrator to three samplers, 20 um
Cw_smp smp vss 3f     $ clock spine along the samplers
.ends letnull_rxhalf
