* One receive bit: termination, slicers, retimer, and its own delay line, dividers and phase buffer
.subckt rx_bit pad ck8 vref cal rst mode_long trim0_0 trim0_1 trim0_2 trim0_3 trim0_4
+ trim0_5 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim2_0 trim2_1 trim2_2 trim2_3
+ trim2_4 trim2_5 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 dl_b0 dl_b1 dl_t1 dl_t2
+ dl_t3 dl_t4 dl_t5 dl_t6 dl_t7 dl_t8 dl_t9 dl_t10 dl_t11 dl_t12 dl_t13 dl_t14 dl_t15
+ dl_t16 dl_t17 dl_t18 dl_t19 dl_t20 dl_t21 dl_t22 dl_t23 dl_t24 dl_t25 dl_t26 dl_t27
+ dl_t28 dl_t29 dl_t30 dl_t31 d0 d1 d2 d3 d4 d5 d6 d7 c2 w500 vdd_rx vdd_ck vss

* data pad
Xterm pad mode_long vss rx_termination

* clock path of this bit
Xdelay ck8 ck8d dl_b0 dl_b1 dl_t1 dl_t2 dl_t3 dl_t4 dl_t5 dl_t6 dl_t7 dl_t8 dl_t9 dl_t10
+ dl_t11 dl_t12 dl_t13 dl_t14 dl_t15 dl_t16 dl_t17 dl_t18 dl_t19 dl_t20 dl_t21 dl_t22
+ dl_t23 dl_t24 dl_t25 dl_t26 dl_t27 dl_t28 dl_t29 dl_t30 dl_t31 vdd_ck vss delay_line
Xdivide ck8d rst p0 p1 p2 p3 rst_sync vdd_ck vss divider2
Xbuffer p0 p1 p2 p3 ph0 ph1 ph2 ph3 vdd_ck vss phase_buffer

* slicers and retiming
Xslicers pad vref cal rst ph0 ph1 ph2 ph3 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim2_5 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 q0 q1 q2 q3 vdd_rx vss
+ rx_slicers
Xretime q0 q1 q2 q3 ph0 ph2 c2 c2b d0 d1 d2 d3 d4 d5 d6 d7 vdd_rx vss rx_retimer
Xword ph0 rst_sync c2 c2b w500 vdd_rx vss word_divider
.ends rx_bit
