# Mismatch draw of the offset bench's named case side_gap. Slicer 2 carries these threshold offsets
# (delvtrand in mV on the first device of each pair, positive stronger, as trolleylink/mismatch.py
# applies them); every other device of every slicer is at 0. None is beyond 1.8 sigma of the stated
# 10 mV. With the trim's sign unit of 32 fine fins, this draw left slicer 2 over 10 mV off after the
# logic's calibration at ss. The sign unit's two values stay listed as drawn; a cell that no longer holds
# such a device takes no value from them (mismatch.case_devices_absent names them).

[slicer2.rx_integrator]
ninput_a = 4.12
nopen_a = -6.10
nclose_a = -4.93
ndump_a = 10.86
nbleed_a = 17.75
nreset_a = -3.07
nisolate_n = -3.91
nisolate_p = -0.74
npass_n = 1.89
npass_p = 4.37

[slicer2.rx_trim]
nsource0_a = -3.22
nsink0_a = -5.09
nsource1_a = 2.33
nsink1_a = 12.55
nsource2_a = -17.59
nsink2_a = -5.20
nsource3_a = -3.78
nsink3_a = -4.81
nsource4_a = -17.44
nsink4_a = -12.04
nsource_sign_a = 16.47
nsink_sign_a = 7.59

[slicer2.rx_strongarm]
ninput_a = 14.56
nlatch_p_a = 12.70
nlatch_n_a = 10.10
nclear_drain_a = 4.01
nclear_out_a = -2.82
