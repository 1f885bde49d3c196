* Forwarded 8 GHz clock, a copy of the serialiser's last stages sending 1010
.subckt tx_clock c4_0 c4_1 c4_2 c4_3 s0 s1 s2 s3 pad vdd vss

* 4:1 with windows 0 and 2 high
Xmux4 vdd vss vdd vss vss vdd vss vdd c4_0 c4_1 c4_2 c4_3 serial serial_b vdd vss tx_mux4
Xdriver serial serial_b s0 s1 s2 s3 pad vdd vss tx_driver
.ends tx_clock
