* a plate-to-plate capacitance without its unit
X0 top bot sky130_fd_pr__cap_mim_m3_1 l=17.53 w=17.53
C0 top bot 27.7
