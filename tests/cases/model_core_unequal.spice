* hold capacitors of a core with one unit missing on the n side
.subckt musth_core vinp vinn voutp voutn trke trk hld vrst vbp vdd vss
X1 rightp leftp sky130_fd_pr__cap_mim_m3_1 l=12.25 w=12.25
X2 rightp leftp sky130_fd_pr__cap_mim_m3_1 l=12.25 w=12.25
X3 rightn leftn sky130_fd_pr__cap_mim_m3_1 l=12.25 w=12.25
.ends
