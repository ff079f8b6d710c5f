* hold capacitors of a small core, extracted form
.subckt musth_core vinp vinn voutp voutn trke trk hld vrst vbp vdd vss
X1 rightp leftp sky130_fd_pr__cap_mim_m3_1 l=12.25 w=12.25
X2 leftp rightp sky130_fd_pr__cap_mim_m3_1 l=12.25 w=12.25
X3 rightn leftn sky130_fd_pr__cap_mim_m3_1 l=12.25 w=12.25
X4 rightn leftn sky130_fd_pr__cap_mim_m3_1 l=12.25 w=12.25
X5 voutp vss sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X6 xs1p_top xs1p_bottom sky130_fd_pr__cap_mim_m3_1 l=14 w=14
.ends
.subckt other a b
X1 rightp leftp sky130_fd_pr__cap_mim_m3_1 l=1 w=1
.ends
