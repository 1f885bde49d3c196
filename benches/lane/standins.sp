* Behavioural stand-ins of the lane's blocks, typical corner only, for closing the lane before the transistor cells
.model sb_adc adc_bridge(in_low=0.34 in_high=0.36 rise_delay=0.1p fall_delay=0.1p)
.model sb_dac dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 input_load=1f t_rise=6p t_fall=6p)
.model sb_dff d_dff(clk_delay=10p set_delay=5p reset_delay=5p rise_delay=0.1p fall_delay=0.1p)
.model sb_inv d_inverter(rise_delay=0.1p fall_delay=0.1p)

* serialised stream from the bench's file, through the driver's 50 ohm
.subckt tx_serialiser d0 d1 d2 d3 d4 d5 d6 d7 c2 c2b c4_0 c4_1 c4_2 c4_3 s0 s1 s2 s3 pad vdd vss
.include standin_tx_data.sp
Rdrive open pad 50
.ends tx_serialiser

.subckt tx_clock c4_0 c4_1 c4_2 c4_3 s0 s1 s2 s3 pad vdd vss
.include standin_tx_clock.sp
Rdrive open pad 50
.ends tx_clock

.subckt rx_termination pad en vss
Rterm pad vss 50
.ends rx_termination

* comparator around the pad's own average
.subckt clock_receiver pad out vdd vss
Rav pad avg 20k
Cav avg vss 100f
Bcmp raw vss v = 0.35 + 0.35*tanh(40*(v(pad) - v(avg)))
Rout raw out 200
Cout out vss 10f
.ends clock_receiver

* ideal delay standing in for the switched-load line: code is a parameter here
.subckt delay_line in out b0 b1 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vdd vss
Bin drive vss v = v(in)
Rsrc drive line 50
Tline line vss far vss z0=50 td={40p + standin_code*1p}
Rload far vss 50
Bout out vss v = 0.35 + 0.35*tanh(40*(v(far) - 0.175))
.ends delay_line

.subckt divider2 ck rst p0 p1 p2 p3 rst_sync vdd vss
Aadc [ck rst] [dck drst] sb_adc
Ainv dck dckb sb_inv
Async1 drst dck NULL NULL s1 NULL sb_dff
Async2 s1 dck NULL NULL dsync NULL sb_dff
Amaster q0b dck NULL dsync q0 q0b sb_dff
Aslave q0 dckb NULL dsync q1 q1b sb_dff
Adac [q0 q1 q0b q1b dsync] [p0 p1 p2 p3 rst_sync] sb_dac
.ends divider2

.subckt phase_buffer p0 p1 p2 p3 ph0 ph1 ph2 ph3 vdd vss
R0 p0 ph0 10
R1 p1 ph1 10
R2 p2 ph2 10
R3 p3 ph3 10
.ends phase_buffer

.subckt word_divider ph rst c2 c2b w500 vdd vss
Aadc [ph rst] [dph drst] sb_adc
Adiv2 q2b dph NULL drst q2 q2b sb_dff
Adiv4 q4b q2 NULL drst q4 q4b sb_dff
Adiv8 q8b q4 NULL drst q8 q8b sb_dff
Adac [q2 q2b q8] [c2 c2b w500] sb_dac
.ends word_divider

* integrate pad - vref in window k, decide at its end, reset while phase k is low
.subckt standin_slice pad vref phk phk1 q vdd vss
Bint outp vss i = -(v(phk) > 0.35 && v(phk1) < 0.35 ? 2m*(v(pad) - v(vref)) : 0) + (v(phk) < 0.35 ? v(outp)/100 : 0)
Cint outp vss 20f
Rminus outn vss 1
Rleak outp vss 10meg
Bdiff diff vss v = v(outp) > 0 ? 0.7 : 0
Aadc [diff phk1] [ddiff dclk] sb_adc
Adec ddiff dclk NULL NULL dq NULL sb_dff
Adac [dq] [q] sb_dac
.ends standin_slice

.subckt rx_slicers pad vref cal rst ph0 ph1 ph2 ph3 t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 q0 q1 q2 q3 vdd vss
X0 pad vref ph0 ph1 q0 vdd vss standin_slice
X1 pad vref ph1 ph2 q1 vdd vss standin_slice
X2 pad vref ph2 ph3 q2 vdd vss standin_slice
X3 pad vref ph3 ph0 q3 vdd vss standin_slice
.ends rx_slicers

* slicers 0 and 1 on phase 0, the group on phase 2, the previous group held, all eight on c2
.subckt rx_retimer q0 q1 q2 q3 ph0 ph2 c2 c2b d0 d1 d2 d3 d4 d5 d6 d7 vdd vss
Aadc [q0 q1 q2 q3 ph0 ph2 c2] [a0 a1 a2 a3 k0 k2 kc] sb_adc
Ar0 a0 k0 NULL NULL r0 NULL sb_dff
Ar1 a1 k0 NULL NULL r1 NULL sb_dff
Ag0 r0 k2 NULL NULL g0 NULL sb_dff
Ag1 r1 k2 NULL NULL g1 NULL sb_dff
Ag2 a2 k2 NULL NULL g2 NULL sb_dff
Ag3 a3 k2 NULL NULL g3 NULL sb_dff
Ah0 g0 k2 NULL NULL h0 NULL sb_dff
Ah1 g1 k2 NULL NULL h1 NULL sb_dff
Ah2 g2 k2 NULL NULL h2 NULL sb_dff
Ah3 g3 k2 NULL NULL h3 NULL sb_dff
Ad0 h0 kc NULL NULL e0 NULL sb_dff
Ad1 h1 kc NULL NULL e1 NULL sb_dff
Ad2 h2 kc NULL NULL e2 NULL sb_dff
Ad3 h3 kc NULL NULL e3 NULL sb_dff
Ad4 g0 kc NULL NULL e4 NULL sb_dff
Ad5 g1 kc NULL NULL e5 NULL sb_dff
Ad6 g2 kc NULL NULL e6 NULL sb_dff
Ad7 g3 kc NULL NULL e7 NULL sb_dff
Adac [e0 e1 e2 e3 e4 e5 e6 e7] [d0 d1 d2 d3 d4 d5 d6 d7] sb_dac
.ends rx_retimer
