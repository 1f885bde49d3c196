* Transmit and receive ends of the one-bit lane; the bench puts a channel between them
.subckt lane_tx d0 d1 d2 d3 d4 d5 d6 d7 c2 c2b c4_0 c4_1 c4_2 c4_3 swing0 swing1 swing2
+ swing3 data_pad clock_pad vdd_tx vdd_txck vss
Xdata d0 d1 d2 d3 d4 d5 d6 d7 c2 c2b c4_0 c4_1 c4_2 c4_3 swing0 swing1 swing2 swing3
+ data_pad vdd_tx vss tx_serialiser
Xclock c4_0 c4_1 c4_2 c4_3 swing0 swing1 swing2 swing3 clock_pad vdd_txck vss tx_clock
.ends lane_tx

.subckt lane_rx data_pad clock_pad vref cal rst mode_long trim0_0 trim0_1 trim0_2 trim0_3
+ trim0_4 trim0_5 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim2_0 trim2_1 trim2_2
+ trim2_3 trim2_4 trim2_5 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 dl_b0 dl_b1
+ dl_t1 dl_t2 dl_t3 dl_t4 dl_t5 dl_t6 dl_t7 dl_t8 dl_t9 dl_t10 dl_t11 dl_t12 dl_t13 dl_t14
+ dl_t15 dl_t16 dl_t17 dl_t18 dl_t19 dl_t20 dl_t21 dl_t22 dl_t23 dl_t24 dl_t25 dl_t26
+ dl_t27 dl_t28 dl_t29 dl_t30 dl_t31 d0 d1 d2 d3 d4 d5 d6 d7 c2 w500 vdd_rx vdd_ck vss

* forwarded clock, shared by the slice's bits
* Terminated in both modes, because the open short-mode line's slow rise near the top skewed ck8 by 1.7 ps
Xclock_term clock_pad vdd_ck vss rx_termination
Xspine clock_pad ck8 vdd_ck vss clock_spine

Xbit data_pad ck8 vref cal rst mode_long trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim2_5 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 dl_b0 dl_b1 dl_t1 dl_t2 dl_t3
+ dl_t4 dl_t5 dl_t6 dl_t7 dl_t8 dl_t9 dl_t10 dl_t11 dl_t12 dl_t13 dl_t14 dl_t15 dl_t16
+ dl_t17 dl_t18 dl_t19 dl_t20 dl_t21 dl_t22 dl_t23 dl_t24 dl_t25 dl_t26 dl_t27 dl_t28
+ dl_t29 dl_t30 dl_t31 d0 d1 d2 d3 d4 d5 d6 d7 c2 w500 vdd_rx vdd_ck vss rx_bit
.ends lane_rx

* The receive bits sit in a row at a 10 um pitch, with the clock pad and its receiver at the centre.
* The receiver drives a spine of two branches of 75 um, with a delay line at every pitch from
* half a pitch out. The spine is 150 um, 470 ohm and 22 fF a branch at tt. This bit is the far
* one of its branch, and each of the other fifteen bits loads the spine with the first stage of
* its delay line's idle input cell (delay_input). Those run from vdd_ck too, so the lane charges
* their switching, about 0.013 pJ/bit at tt, to this bit along with the receiver and the spine.
.subckt clock_spine pad ck8 vdd vss
Xreceiver pad centre vdd vss clock_receiver

* branch of this bit
Xnear1 centre near1 spine_wire microns=5
Xnear2 near1 near2 spine_wire microns=10
Xnear3 near2 near3 spine_wire microns=10
Xnear4 near3 near4 spine_wire microns=10
Xnear5 near4 near5 spine_wire microns=10
Xnear6 near5 near6 spine_wire microns=10
Xnear7 near6 near7 spine_wire microns=10
Xnear8 near7 ck8 spine_wire microns=10
Xload_near1 near1 vdd vss delay_input
Xload_near2 near2 vdd vss delay_input
Xload_near3 near3 vdd vss delay_input
Xload_near4 near4 vdd vss delay_input
Xload_near5 near5 vdd vss delay_input
Xload_near6 near6 vdd vss delay_input
Xload_near7 near7 vdd vss delay_input

* other branch
Xfar1 centre far1 spine_wire microns=5
Xfar2 far1 far2 spine_wire microns=10
Xfar3 far2 far3 spine_wire microns=10
Xfar4 far3 far4 spine_wire microns=10
Xfar5 far4 far5 spine_wire microns=10
Xfar6 far5 far6 spine_wire microns=10
Xfar7 far6 far7 spine_wire microns=10
Xfar8 far7 far8 spine_wire microns=10
Xload_far1 far1 vdd vss delay_input
Xload_far2 far2 vdd vss delay_input
Xload_far3 far3 vdd vss delay_input
Xload_far4 far4 vdd vss delay_input
Xload_far5 far5 vdd vss delay_input
Xload_far6 far6 vdd vss delay_input
Xload_far7 far7 vdd vss delay_input
Xload_far8 far8 vdd vss delay_input
.ends clock_spine

* Spine wire on M7, two minimum-width tracks side by side. Per micron of one track the ASAP7
* platform of OpenROAD-flow-scripts gives 12.53 ohm and 0.147 fF (its layer RC table, M7). We take
* the two tracks as separate wires, which over-counts the capacitance between them. A pi section
* a pitch keeps the ladder's delay within a few percent of the distributed line's.
.subckt spine_wire near far microns=10
Rwire near far {microns*12.53/2*rscale}
Cnear near 0 {microns*0.147e-15*2/2*cscale}
Cfar far 0 {microns*0.147e-15*2/2*cscale}
.ends spine_wire
