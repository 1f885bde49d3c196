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

* Dummy gates on the phases
* Each phase then carries 80 nmos_slvt, 24 nmos_rvt, 16 pmos_slvt and 5 pmos_rvt gate fins, the
* most of each kind that any phase drives. Unequal loads would skew the phase buffers' edges.
* 1 fin: ph1 and ph2 drive one nmos_rvt fin more than ph0 does
Nload_ph0_nmos_rvt vss ph0 vss vss nmos_rvt l=21n nfin=1 asej={ 1 * 0.9e-15 } adej={ 1 * 0.9e-15 } psej={ 1 * 27e-9 + 66e-9 } pdej={ 1 * 27e-9 + 66e-9 }
* 24 fins: ph1 drives 24 fewer nmos_slvt fins than ph0
Nload_ph1_nmos_slvt vss ph1 vss vss nmos_slvt l=21n nfin=24 asej={ 24 * 0.9e-15 } adej={ 24 * 0.9e-15 } psej={ 24 * 27e-9 + 66e-9 } pdej={ 24 * 27e-9 + 66e-9 }
* 5 fins: ph1 drives 5 fewer pmos_rvt fins than ph0
Nload_ph1_pmos_rvt vdd_ck ph1 vdd_ck vdd_ck pmos_rvt l=21n nfin=5 asej={ 5 * 0.9e-15 } adej={ 5 * 0.9e-15 } psej={ 5 * 27e-9 + 66e-9 } pdej={ 5 * 27e-9 + 66e-9 }
* 16 fins: ph2 drives 16 fewer nmos_slvt fins than ph0
Nload_ph2_nmos_slvt vss ph2 vss vss nmos_slvt l=21n nfin=16 asej={ 16 * 0.9e-15 } adej={ 16 * 0.9e-15 } psej={ 16 * 27e-9 + 66e-9 } pdej={ 16 * 27e-9 + 66e-9 }
* 3 fins: ph2 drives 3 fewer pmos_rvt fins than ph0
Nload_ph2_pmos_rvt vdd_ck ph2 vdd_ck vdd_ck pmos_rvt l=21n nfin=3 asej={ 3 * 0.9e-15 } adej={ 3 * 0.9e-15 } psej={ 3 * 27e-9 + 66e-9 } pdej={ 3 * 27e-9 + 66e-9 }
* 10 fins: ph3 drives 10 fewer nmos_rvt fins than ph0
Nload_ph3_nmos_rvt vss ph3 vss vss nmos_rvt l=21n nfin=10 asej={ 10 * 0.9e-15 } adej={ 10 * 0.9e-15 } psej={ 10 * 27e-9 + 66e-9 } pdej={ 10 * 27e-9 + 66e-9 }
* 5 fins: ph3 drives 5 fewer pmos_rvt fins than ph0
Nload_ph3_pmos_rvt vdd_ck ph3 vdd_ck vdd_ck pmos_rvt l=21n nfin=5 asej={ 5 * 0.9e-15 } adej={ 5 * 0.9e-15 } psej={ 5 * 27e-9 + 66e-9 } pdej={ 5 * 27e-9 + 66e-9 }
.ends rx_bit
