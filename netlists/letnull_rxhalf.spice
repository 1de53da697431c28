.subckt letnull_rxhalf in ref int rst equ smp ibias
+ d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ ep_t7 ep_t6 ep_t5 ep_t4 ep_t3 ep_t2 ep_t1 ep_t0
+ en_t7 en_t6 en_t5 en_t4 en_t3 en_t2 en_t1 en_t0
+ d ep en vdd vss

* INTEGRATOR
Xint in ref int rst equ outp outn ibias vdd vss letnull_integrator

* SAMPLERS
Xd outp outn smp d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d vdd vss letnull_sampler
Xep outp outn smp ep_t7 ep_t6 ep_t5 ep_t4 ep_t3 ep_t2 ep_t1 ep_t0 ep vdd vss letnull_sampler
Xen outp outn smp en_t7 en_t6 en_t5 en_t4 en_t3 en_t2 en_t1 en_t0 en vdd vss letnull_sampler

* WIRE ESTIMATES
Cw_outp outp vss 4f   $ integrator to three samplers, 20 um
Cw_outn outn vss 4f   $ integrator to three samplers, 20 um
Cw_smp smp vss 3f     $ clock spine along the samplers
.ends letnull_rxhalf
