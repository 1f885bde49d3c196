* slicer cells with the StrongARM's ninput_b left out, an extra load pair and an unpaired keeper in
* the integrator
.subckt rx_integrator pad vref cal bias phase0 phase1 phase2 phase3 drain_a drain_b outp outm vdd vss
Ncal_inv_p cal_bar cal vdd vdd pmos_lvt l=21n nfin=1
Ncal_inv_n cal_bar cal vss vss nmos_lvt l=21n nfin=1
Nisolate_n input_a cal_bar pad vss nmos_slvt l=21n nfin=8
Nisolate_p input_a cal pad vdd pmos_slvt l=21n nfin=8
Ntie_n input_a cal vref vss nmos_slvt l=21n nfin=8
Ntie_p input_a cal_bar vref vdd pmos_slvt l=21n nfin=8
Npass_n gate_a vdd input_a vss nmos_slvt l=21n nfin=4
Npass_p gate_a vss input_a vdd pmos_slvt l=21n nfin=4
Nfollow_n input_b vdd vref vss nmos_slvt l=21n nfin=8
Nfollow_p input_b vss vref vdd pmos_slvt l=21n nfin=8
Nreference_n gate_b vdd input_b vss nmos_slvt l=21n nfin=4
Nreference_p gate_b vss input_b vdd pmos_slvt l=21n nfin=4
Ntail common bias vdd vdd pmos_slvt l=21n nfin=60
Ninput_a drain_a gate_a common vdd pmos_lvt l=21n nfin=32
Ninput_b drain_b gate_b common vdd pmos_lvt l=21n nfin=32
Nopen_a drain_a phase0 middle_a vss nmos_slvt l=21n nfin=12
Nopen_b drain_b phase0 middle_b vss nmos_slvt l=21n nfin=12
Nclose_a middle_a phase3 outp vss nmos_slvt l=21n nfin=12
Nclose_b middle_b phase3 outm vss nmos_slvt l=21n nfin=12
Ndump_a drain_a phase2 vss vss nmos_slvt l=21n nfin=4
Ndump_b drain_b phase2 vss vss nmos_slvt l=21n nfin=4
Nbleed_a drain_a phase1 vss vss nmos_rvt l=21n nfin=1
Nbleed_b drain_b phase1 vss vss nmos_rvt l=21n nfin=1
Nreset_a outp phase2 vss vss nmos_rvt l=21n nfin=4
Nreset_b outm phase2 vss vss nmos_rvt l=21n nfin=4
Nload_a outp bias vdd vdd pmos_lvt l=21n nfin=2
Nload_b outm bias vdd vdd pmos_lvt l=21n nfin=2
Nkeeper gate_a vdd vdd vdd pmos_rvt l=21n nfin=1
.ends
.subckt rx_trim trim0 trim1 trim2 trim3 trim4 trim5 trim_p_fine trim_n_fine trim_p_coarse trim_n_coarse drain_a drain_b vdd vss
Nsign_inv_p sign_bar trim5 vdd vdd pmos_lvt l=21n nfin=1
Nsign_inv_n sign_bar trim5 vss vss nmos_lvt l=21n nfin=1
Nbit0_inv_p bit0_bar trim0 vdd vdd pmos_lvt l=21n nfin=1
Nbit0_inv_n bit0_bar trim0 vss vss nmos_lvt l=21n nfin=1
Nsource0_a drain_a trim_p_fine head0_a vdd pmos_slvt l=21n nfin=1
Nhead0_a head0_a bit0_bar vdd vdd pmos_slvt l=21n nfin=1
Nsource0_b drain_b trim_p_fine head0_b vdd pmos_slvt l=21n nfin=1
Nhead0_b head0_b trim0 vdd vdd pmos_slvt l=21n nfin=1
Nsink0_a drain_a trim_n_fine foot0_a vss nmos_slvt l=21n nfin=1
Nfoot0_a foot0_a bit0_bar vss vss nmos_slvt l=21n nfin=1
Nsink0_b drain_b trim_n_fine foot0_b vss nmos_slvt l=21n nfin=1
Nfoot0_b foot0_b trim0 vss vss nmos_slvt l=21n nfin=1
Nbit1_inv_p bit1_bar trim1 vdd vdd pmos_lvt l=21n nfin=1
Nbit1_inv_n bit1_bar trim1 vss vss nmos_lvt l=21n nfin=1
Nsource1_a drain_a trim_p_fine head1_a vdd pmos_slvt l=21n nfin=2
Nhead1_a head1_a bit1_bar vdd vdd pmos_slvt l=21n nfin=2
Nsource1_b drain_b trim_p_fine head1_b vdd pmos_slvt l=21n nfin=2
Nhead1_b head1_b trim1 vdd vdd pmos_slvt l=21n nfin=2
Nsink1_a drain_a trim_n_fine foot1_a vss nmos_slvt l=21n nfin=2
Nfoot1_a foot1_a bit1_bar vss vss nmos_slvt l=21n nfin=2
Nsink1_b drain_b trim_n_fine foot1_b vss nmos_slvt l=21n nfin=2
Nfoot1_b foot1_b trim1 vss vss nmos_slvt l=21n nfin=2
Nbit2_inv_p bit2_bar trim2 vdd vdd pmos_lvt l=21n nfin=1
Nbit2_inv_n bit2_bar trim2 vss vss nmos_lvt l=21n nfin=1
Nsource2_a drain_a trim_p_coarse head2_a vdd pmos_slvt l=21n nfin=1
Nhead2_a head2_a bit2_bar vdd vdd pmos_slvt l=21n nfin=4
Nsource2_b drain_b trim_p_coarse head2_b vdd pmos_slvt l=21n nfin=1
Nhead2_b head2_b trim2 vdd vdd pmos_slvt l=21n nfin=4
Nsink2_a drain_a trim_n_coarse foot2_a vss nmos_slvt l=21n nfin=1
Nfoot2_a foot2_a bit2_bar vss vss nmos_slvt l=21n nfin=4
Nsink2_b drain_b trim_n_coarse foot2_b vss nmos_slvt l=21n nfin=1
Nfoot2_b foot2_b trim2 vss vss nmos_slvt l=21n nfin=4
Nbit3_inv_p bit3_bar trim3 vdd vdd pmos_lvt l=21n nfin=1
Nbit3_inv_n bit3_bar trim3 vss vss nmos_lvt l=21n nfin=1
Nsource3_a drain_a trim_p_coarse head3_a vdd pmos_slvt l=21n nfin=2
Nhead3_a head3_a bit3_bar vdd vdd pmos_slvt l=21n nfin=8
Nsource3_b drain_b trim_p_coarse head3_b vdd pmos_slvt l=21n nfin=2
Nhead3_b head3_b trim3 vdd vdd pmos_slvt l=21n nfin=8
Nsink3_a drain_a trim_n_coarse foot3_a vss nmos_slvt l=21n nfin=2
Nfoot3_a foot3_a bit3_bar vss vss nmos_slvt l=21n nfin=8
Nsink3_b drain_b trim_n_coarse foot3_b vss nmos_slvt l=21n nfin=2
Nfoot3_b foot3_b trim3 vss vss nmos_slvt l=21n nfin=8
Nbit4_inv_p bit4_bar trim4 vdd vdd pmos_lvt l=21n nfin=1
Nbit4_inv_n bit4_bar trim4 vss vss nmos_lvt l=21n nfin=1
Nsource4_a drain_a trim_p_coarse head4_a vdd pmos_slvt l=21n nfin=4
Nhead4_a head4_a bit4_bar vdd vdd pmos_slvt l=21n nfin=16
Nsource4_b drain_b trim_p_coarse head4_b vdd pmos_slvt l=21n nfin=4
Nhead4_b head4_b trim4 vdd vdd pmos_slvt l=21n nfin=16
Nsink4_a drain_a trim_n_coarse foot4_a vss nmos_slvt l=21n nfin=4
Nfoot4_a foot4_a bit4_bar vss vss nmos_slvt l=21n nfin=16
Nsink4_b drain_b trim_n_coarse foot4_b vss nmos_slvt l=21n nfin=4
Nfoot4_b foot4_b trim4 vss vss nmos_slvt l=21n nfin=16
Nsource_sign_a drain_a trim_p_coarse head_sign_a vdd pmos_slvt l=21n nfin=8
Nhead_sign_a head_sign_a trim5 vdd vdd pmos_slvt l=21n nfin=32
Nsource_sign_b drain_b trim_p_coarse head_sign_b vdd pmos_slvt l=21n nfin=8
Nhead_sign_b head_sign_b sign_bar vdd vdd pmos_slvt l=21n nfin=32
Nsink_sign_a drain_a trim_n_coarse foot_sign_a vss nmos_slvt l=21n nfin=8
Nfoot_sign_a foot_sign_a trim5 vss vss nmos_slvt l=21n nfin=32
Nsink_sign_b drain_b trim_n_coarse foot_sign_b vss nmos_slvt l=21n nfin=8
Nfoot_sign_b foot_sign_b sign_bar vss vss nmos_slvt l=21n nfin=32
.ends
.subckt rx_strongarm inp inm clock_bar q vdd vss
Ntail tail clock_bar vdd vdd pmos_slvt l=21n nfin=16
Ninput_a drain_a inp tail vdd pmos_lvt l=21n nfin=12
Nlatch_p_a out_a out_b drain_a vdd pmos_slvt l=21n nfin=6
Nlatch_p_b out_b out_a drain_b vdd pmos_slvt l=21n nfin=6
Nlatch_n_a out_a out_b vss vss nmos_slvt l=21n nfin=4
Nlatch_n_b out_b out_a vss vss nmos_slvt l=21n nfin=4
Nclear_drain_a drain_a clock_bar vss vss nmos_rvt l=21n nfin=1
Nclear_drain_b drain_b clock_bar vss vss nmos_rvt l=21n nfin=1
Nclear_out_a out_a clock_bar vss vss nmos_rvt l=21n nfin=1
Nclear_out_b out_b clock_bar vss vss nmos_rvt l=21n nfin=1
Nset_inv_p set_bar out_a vdd vdd pmos_slvt l=21n nfin=2
Nset_inv_n set_bar out_a vss vss nmos_slvt l=21n nfin=2
Nreset_inv_p reset_bar out_b vdd vdd pmos_slvt l=21n nfin=2
Nreset_inv_n reset_bar out_b vss vss nmos_slvt l=21n nfin=2
Nhold_p1 q set_bar vdd vdd pmos_rvt l=21n nfin=2
.ends
