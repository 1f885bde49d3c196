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
Xclock_term clock_pad mode_long vss rx_termination
Xclock_rx clock_pad ck8 vdd_ck vss clock_receiver

Xbit data_pad ck8 vref cal rst mode_long trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim2_5 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 dl_b0 dl_b1 dl_t1 dl_t2 dl_t3
+ dl_t4 dl_t5 dl_t6 dl_t7 dl_t8 dl_t9 dl_t10 dl_t11 dl_t12 dl_t13 dl_t14 dl_t15 dl_t16
+ dl_t17 dl_t18 dl_t19 dl_t20 dl_t21 dl_t22 dl_t23 dl_t24 dl_t25 dl_t26 dl_t27 dl_t28
+ dl_t29 dl_t30 dl_t31 d0 d1 d2 d3 d4 d5 d6 d7 c2 w500 vdd_rx vdd_ck vss rx_bit
.ends lane_rx
