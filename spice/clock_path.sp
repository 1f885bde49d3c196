* Receiver clock path of one bit, for benches that also include spice/delay_line.sp

.subckt clock_path pad b0 b1 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 rst ph0 ph1 ph2 ph3 rst_sync vdd vss
Xreceiver pad received vdd vss clock_receiver
Xline received delayed b0 b1 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 vdd vss delay_line
Xdivider delayed rst p0 p1 p2 p3 rst_sync vdd vss divider2
Xbuffer p0 p1 p2 p3 ph0 ph1 ph2 ph3 vdd vss phase_buffer
.ends clock_path
