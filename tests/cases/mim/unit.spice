* extracted MIM unit: device, plate-to-plate parasitic split in two, plates to substrate
X0 top bot sky130_fd_pr__cap_mim_m3_1 l=17.53 w=17.53
C0 top bot 20.5f
C1 bot top 7.25f
C2 top VSUBS 1.80634f **FLOATING
C3 bot VSUBS 8.05693f **FLOATING
