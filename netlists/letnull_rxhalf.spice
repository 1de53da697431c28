.subckt letnull_rxhalf in ref int rst equ smp ibias d_tp d_tn ep_tp ep_tn en_tp en_tn d ep en vdd vss

* INTEGRATOR
Xint in ref int rst equ outp outn ibias vdd vss letnull_integrator

* SAMPLERS
Xd outp outn smp d_tp d_tn d vdd vss letnull_sampler
Xep outp outn smp ep_tp ep_tn ep vdd vss letnull_sampler
Xen outp outn smp en_tp en_tn en vdd vss letnull_sampler
.ends letnull_rxhalf
