* Transmit serialiser, 8:1 from the 2 GHz word bits to the pad
.subckt tx_serialiser d0 d1 d2 d3 d4 d5 d6 d7 c2 c2b c4_0 c4_1 c4_2 c4_3 s0 s1 s2 s3 pad vdd vss

* 2:1 stages
* Stages 0 to 2 select on c2b and present d_k while c2 is high and d_k+4 while it is low.
* Stage 3 samples 1 UI after the c2 edge, before a new d3 has come through its open latch,
* so it selects on c2 and presents both bits 4 UI later.
Xmux2_0 d0 d4 c2 c2b c2b c2 pair0 vdd vss tx_mux2
Xmux2_1 d1 d5 c2 c2b c2b c2 pair1 vdd vss tx_mux2
Xmux2_2 d2 d6 c2 c2b c2b c2 pair2 vdd vss tx_mux2
Xmux2_3 d3 d7 c2 c2b c2 c2b pair3 vdd vss tx_mux2

* retiming on the phase two UI away from each window
Xretime0 pair0 c4_2 c4_0 bit0 bit0_b vdd vss tx_retime
Xretime1 pair1 c4_3 c4_1 bit1 bit1_b vdd vss tx_retime
Xretime2 pair2 c4_0 c4_2 bit2 bit2_b vdd vss tx_retime
Xretime3 pair3 c4_1 c4_3 bit3 bit3_b vdd vss tx_retime

* 4:1 and driver
Xmux4 bit0 bit1 bit2 bit3 bit0_b bit1_b bit2_b bit3_b c4_0 c4_1 c4_2 c4_3 serial serial_b vdd vss tx_mux4
Xdriver serial serial_b s0 s1 s2 s3 pad vdd vss tx_driver
.ends tx_serialiser
