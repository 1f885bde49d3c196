* slicer cells with the StrongARM's ninput_b left out and an extra load pair in the integrator
.subckt rx_integrator pad vref outp outm vdd vss
Ninput_a drain_a pad common vdd pmos_lvt l=21n nfin=32
Ninput_b drain_b vref common vdd pmos_lvt l=21n nfin=32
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
Nsteer0_a drain_a select0_a unit0 vdd pmos_slvt l=21n nfin=1
Nsteer0_b drain_b select0_b unit0 vdd pmos_slvt l=21n nfin=1
.ends
.subckt rx_strongarm inp inm clock_bar q vdd vss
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
.ends
