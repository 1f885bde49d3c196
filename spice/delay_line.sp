* Delay line: sixteen coded delay cells between two idle cells

.subckt delay_line in out b0 b1 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vdd vss

* The first cell carries no load. It restores the clock spine's slow edge, which in a coded cell
* made the units about 40 % large at ss (the carry from 119 to 120 read 3.0 ps).
Xinput in stage0 vss vss vss vss vdd vss delay_cell

* two thermometer bits a cell, highest bits nearest the input
X0 stage0 stage1 t30 t30 t30 t31 vdd vss delay_cell
X1 stage1 stage2 t28 t28 t28 t29 vdd vss delay_cell
X2 stage2 stage3 t26 t26 t26 t27 vdd vss delay_cell
X3 stage3 stage4 t24 t24 t24 t25 vdd vss delay_cell
X4 stage4 stage5 t22 t22 t22 t23 vdd vss delay_cell
X5 stage5 stage6 t20 t20 t20 t21 vdd vss delay_cell
X6 stage6 stage7 t18 t18 t18 t19 vdd vss delay_cell
X7 stage7 stage8 t16 t16 t16 t17 vdd vss delay_cell
X8 stage8 stage9 t14 t14 t14 t15 vdd vss delay_cell
X9 stage9 stage10 t12 t12 t12 t13 vdd vss delay_cell
X10 stage10 stage11 t10 t10 t10 t11 vdd vss delay_cell
X11 stage11 stage12 t8 t8 t8 t9 vdd vss delay_cell
X12 stage12 stage13 t6 t6 t6 t7 vdd vss delay_cell
X13 stage13 stage14 t4 t4 t4 t5 vdd vss delay_cell
X14 stage14 stage15 t2 t2 t2 t3 vdd vss delay_cell

* binary bits and t1 in one cell, so that a binary step switches one cell only
X15 stage15 stage16 b0 vss b1 t1 vdd vss delay_cell

* The last cell carries no load so that every coded cell drives the same stage;
* a coded last cell would show a smaller unit at the output and break the carries.
X16 stage16 out vss vss vss vss vdd vss delay_cell

.ends delay_line
