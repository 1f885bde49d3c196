* Four integrating slicers of one receive bit, with their trims and their bias

.subckt rx_slicers pad vref cal rst ph0 ph1 ph2 ph3 t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 t1_0 t1_1
+ t1_2 t1_3 t1_4 t1_5 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 q0 q1 q2
+ q3 vdd vss

* tail bias from a replica slicer on window 0, inputs at vref, trim at code 0
Xreplica vref vref vss bias ph0 ph1 ph2 ph3 replica_a replica_b copy_a copy_b vdd vss
+ rx_integrator
Xreplica_trim vss vss vss vss vss vss trim_p_fine trim_n_fine trim_p_coarse trim_n_coarse
+ replica_a replica_b vdd vss rx_trim
Xbias ph0 ph1 rst copy_a copy_b bias trim_p_fine trim_n_fine trim_p_coarse trim_n_coarse
+ vref vdd vss rx_bias

* A StrongARM is clocked by the complement of the phase that ends its window,
* so it fires as that phase rises, with no inverter between them.

* slicer 0: window 0, decided on the rising edge of ph1
Xintegrator0 pad vref cal bias ph0 ph1 ph2 ph3 drain_a0 drain_b0 outp0 outm0 vdd vss
+ rx_integrator
Xtrim0 t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 trim_p_fine trim_n_fine trim_p_coarse trim_n_coarse
+ drain_a0 drain_b0 vdd vss rx_trim
Xstrongarm0 outp0 outm0 ph3 q0 vdd vss rx_strongarm

* slicer 1: window 1, decided on the rising edge of ph2
Xintegrator1 pad vref cal bias ph1 ph2 ph3 ph0 drain_a1 drain_b1 outp1 outm1 vdd vss
+ rx_integrator
Xtrim1 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 trim_p_fine trim_n_fine trim_p_coarse trim_n_coarse
+ drain_a1 drain_b1 vdd vss rx_trim
Xstrongarm1 outp1 outm1 ph0 q1 vdd vss rx_strongarm

* slicer 2: window 2, decided on the rising edge of ph3
Xintegrator2 pad vref cal bias ph2 ph3 ph0 ph1 drain_a2 drain_b2 outp2 outm2 vdd vss
+ rx_integrator
Xtrim2 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 trim_p_fine trim_n_fine trim_p_coarse trim_n_coarse
+ drain_a2 drain_b2 vdd vss rx_trim
Xstrongarm2 outp2 outm2 ph1 q2 vdd vss rx_strongarm

* slicer 3: window 3, decided on the rising edge of ph0
Xintegrator3 pad vref cal bias ph3 ph0 ph1 ph2 drain_a3 drain_b3 outp3 outm3 vdd vss
+ rx_integrator
Xtrim3 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 trim_p_fine trim_n_fine trim_p_coarse trim_n_coarse
+ drain_a3 drain_b3 vdd vss rx_trim
Xstrongarm3 outp3 outm3 ph2 q3 vdd vss rx_strongarm
.ends rx_slicers
