* Stand-in of rx_slicers for the offset bench's tests: known offsets, a linear trim of 2 mV a step
* on the code as the pins carry it, and an integrator gain of 3. With trim_direction = 1 a clear side bit
* raises the threshold by magnitude steps, the side convention of the calibration logic; -1 reverses it. With cal asserted the input is cal_shift instead of the pad less vref.
.param trim_step=2m trim_gain=3 trim_direction=1
.param cal_shift=0
.param offset0=-7.3m offset1=3.1m offset2=12.9m offset3=-0.4m

* devices that the mismatch lines alter; they carry no signal
.subckt standin_integrator vss
Ninput_a vss vss vss vss nmos_rvt l=21n nfin=1
Nopen_a vss vss vss vss nmos_rvt l=21n nfin=1
Nclose_a vss vss vss vss nmos_rvt l=21n nfin=1
Ndump_a vss vss vss vss nmos_rvt l=21n nfin=1
Nbleed_a vss vss vss vss nmos_rvt l=21n nfin=1
Nreset_a vss vss vss vss nmos_rvt l=21n nfin=1
Nisolate_n vss vss vss vss nmos_rvt l=21n nfin=1
Nisolate_p vss vss vss vss nmos_rvt l=21n nfin=1
Npass_n vss vss vss vss nmos_rvt l=21n nfin=1
Npass_p vss vss vss vss nmos_rvt l=21n nfin=1
.ends
.subckt standin_trim vss
Nsource0_a vss vss vss vss nmos_rvt l=21n nfin=1
Nhead0_a vss vss vss vss nmos_rvt l=21n nfin=1
Nsink0_a vss vss vss vss nmos_rvt l=21n nfin=1
Nfoot0_a vss vss vss vss nmos_rvt l=21n nfin=1
Nsource1_a vss vss vss vss nmos_rvt l=21n nfin=1
Nhead1_a vss vss vss vss nmos_rvt l=21n nfin=1
Nsink1_a vss vss vss vss nmos_rvt l=21n nfin=1
Nfoot1_a vss vss vss vss nmos_rvt l=21n nfin=1
Nsource2_a vss vss vss vss nmos_rvt l=21n nfin=1
Nhead2_a vss vss vss vss nmos_rvt l=21n nfin=1
Nsink2_a vss vss vss vss nmos_rvt l=21n nfin=1
Nfoot2_a vss vss vss vss nmos_rvt l=21n nfin=1
Nsource3_a vss vss vss vss nmos_rvt l=21n nfin=1
Nhead3_a vss vss vss vss nmos_rvt l=21n nfin=1
Nsink3_a vss vss vss vss nmos_rvt l=21n nfin=1
Nfoot3_a vss vss vss vss nmos_rvt l=21n nfin=1
Nsource4_a vss vss vss vss nmos_rvt l=21n nfin=1
Nhead4_a vss vss vss vss nmos_rvt l=21n nfin=1
Nsink4_a vss vss vss vss nmos_rvt l=21n nfin=1
Nfoot4_a vss vss vss vss nmos_rvt l=21n nfin=1
.ends
.subckt standin_strongarm vss
Ninput_a vss vss vss vss nmos_rvt l=21n nfin=1
Nlatch_p_a vss vss vss vss nmos_rvt l=21n nfin=1
Nlatch_n_a vss vss vss vss nmos_rvt l=21n nfin=1
Nclear_drain_a vss vss vss vss nmos_rvt l=21n nfin=1
Nclear_out_a vss vss vss vss nmos_rvt l=21n nfin=1
Nset_inv_p vss vss vss vss nmos_rvt l=21n nfin=1
Nset_inv_n vss vss vss vss nmos_rvt l=21n nfin=1
.ends

.subckt rx_slicers pad vref cal rst ph0 ph1 ph2 ph3 t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 t1_0 t1_1
+ t1_2 t1_3 t1_4 t1_5 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 q0 q1 q2
+ q3 vdd vss
.model sample_in adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
.model clock_in adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
.model invert d_inverter rise_delay=1p fall_delay=1p
.model flop d_dff clk_delay=10p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model decision_out dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p

* slicer 0: window 0, decided as ph3 falls
Xintegrator0 vss standin_integrator
Xtrim0 vss standin_trim
Xstrongarm0 vss standin_strongarm
Bside0 side0 vss v=(v(t0_5)>v(vdd)/2)
Bcode0 code0 vss v=(v(side0) > 0.5 ? -(1*(v(t0_0)>v(vdd)/2)+2*(v(t0_1)>v(vdd)/2)+4*(v(t0_2)>v(vdd)/2)+8*(v(t0_3)>v(vdd)/2)+16*(v(t0_4)>v(vdd)/2)) : (1*(v(t0_0)>v(vdd)/2)+2*(v(t0_1)>v(vdd)/2)+4*(v(t0_2)>v(vdd)/2)+8*(v(t0_3)>v(vdd)/2)+16*(v(t0_4)>v(vdd)/2)))
Binput0 input0 vss v=(v(cal)>v(vdd)/2 ? cal_shift : v(pad)-v(vref))-offset0-trim_direction*trim_step*v(code0)
Boutp0 outp0 vss v=0.15-trim_gain*v(input0)/2
Boutm0 outm0 vss v=0.15+trim_gain*v(input0)/2
Bdecide0 decide0 vss v=v(outm0)>v(outp0) ? 1 : 0
asample0 [decide0] [digital_decide0] sample_in
aclock0 [ph3] [digital_phase0] clock_in
ainvert0 digital_phase0 digital_clock0 invert
aflop0 digital_decide0 digital_clock0 null null digital_q0 digital_qb0 flop
aout0 [digital_q0] [q0] decision_out

* slicer 1: window 1, decided as ph0 falls
Xintegrator1 vss standin_integrator
Xtrim1 vss standin_trim
Xstrongarm1 vss standin_strongarm
Bside1 side1 vss v=(v(t1_5)>v(vdd)/2)
Bcode1 code1 vss v=(v(side1) > 0.5 ? -(1*(v(t1_0)>v(vdd)/2)+2*(v(t1_1)>v(vdd)/2)+4*(v(t1_2)>v(vdd)/2)+8*(v(t1_3)>v(vdd)/2)+16*(v(t1_4)>v(vdd)/2)) : (1*(v(t1_0)>v(vdd)/2)+2*(v(t1_1)>v(vdd)/2)+4*(v(t1_2)>v(vdd)/2)+8*(v(t1_3)>v(vdd)/2)+16*(v(t1_4)>v(vdd)/2)))
Binput1 input1 vss v=(v(cal)>v(vdd)/2 ? cal_shift : v(pad)-v(vref))-offset1-trim_direction*trim_step*v(code1)
Boutp1 outp1 vss v=0.15-trim_gain*v(input1)/2
Boutm1 outm1 vss v=0.15+trim_gain*v(input1)/2
Bdecide1 decide1 vss v=v(outm1)>v(outp1) ? 1 : 0
asample1 [decide1] [digital_decide1] sample_in
aclock1 [ph0] [digital_phase1] clock_in
ainvert1 digital_phase1 digital_clock1 invert
aflop1 digital_decide1 digital_clock1 null null digital_q1 digital_qb1 flop
aout1 [digital_q1] [q1] decision_out

* slicer 2: window 2, decided as ph1 falls
Xintegrator2 vss standin_integrator
Xtrim2 vss standin_trim
Xstrongarm2 vss standin_strongarm
Bside2 side2 vss v=(v(t2_5)>v(vdd)/2)
Bcode2 code2 vss v=(v(side2) > 0.5 ? -(1*(v(t2_0)>v(vdd)/2)+2*(v(t2_1)>v(vdd)/2)+4*(v(t2_2)>v(vdd)/2)+8*(v(t2_3)>v(vdd)/2)+16*(v(t2_4)>v(vdd)/2)) : (1*(v(t2_0)>v(vdd)/2)+2*(v(t2_1)>v(vdd)/2)+4*(v(t2_2)>v(vdd)/2)+8*(v(t2_3)>v(vdd)/2)+16*(v(t2_4)>v(vdd)/2)))
Binput2 input2 vss v=(v(cal)>v(vdd)/2 ? cal_shift : v(pad)-v(vref))-offset2-trim_direction*trim_step*v(code2)
Boutp2 outp2 vss v=0.15-trim_gain*v(input2)/2
Boutm2 outm2 vss v=0.15+trim_gain*v(input2)/2
Bdecide2 decide2 vss v=v(outm2)>v(outp2) ? 1 : 0
asample2 [decide2] [digital_decide2] sample_in
aclock2 [ph1] [digital_phase2] clock_in
ainvert2 digital_phase2 digital_clock2 invert
aflop2 digital_decide2 digital_clock2 null null digital_q2 digital_qb2 flop
aout2 [digital_q2] [q2] decision_out

* slicer 3: window 3, decided as ph2 falls
Xintegrator3 vss standin_integrator
Xtrim3 vss standin_trim
Xstrongarm3 vss standin_strongarm
Bside3 side3 vss v=(v(t3_5)>v(vdd)/2)
Bcode3 code3 vss v=(v(side3) > 0.5 ? -(1*(v(t3_0)>v(vdd)/2)+2*(v(t3_1)>v(vdd)/2)+4*(v(t3_2)>v(vdd)/2)+8*(v(t3_3)>v(vdd)/2)+16*(v(t3_4)>v(vdd)/2)) : (1*(v(t3_0)>v(vdd)/2)+2*(v(t3_1)>v(vdd)/2)+4*(v(t3_2)>v(vdd)/2)+8*(v(t3_3)>v(vdd)/2)+16*(v(t3_4)>v(vdd)/2)))
Binput3 input3 vss v=(v(cal)>v(vdd)/2 ? cal_shift : v(pad)-v(vref))-offset3-trim_direction*trim_step*v(code3)
Boutp3 outp3 vss v=0.15-trim_gain*v(input3)/2
Boutm3 outm3 vss v=0.15+trim_gain*v(input3)/2
Bdecide3 decide3 vss v=v(outm3)>v(outp3) ? 1 : 0
asample3 [decide3] [digital_decide3] sample_in
aclock3 [ph2] [digital_phase3] clock_in
ainvert3 digital_phase3 digital_clock3 invert
aflop3 digital_decide3 digital_clock3 null null digital_q3 digital_qb3 flop
aout3 [digital_q3] [q3] decision_out
.ends rx_slicers
