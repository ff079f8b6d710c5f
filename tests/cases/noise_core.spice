* musth_core, extracted, a few devices of each block
.subckt musth_core vinp vinn voutp voutn trke trk hld vrst vbp vdd vss
Cw0 gatep vss 5.9e-15
Cw1 rightp leftp 8.8e-14
X0 leftp gatep vinp vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X1 vinn gaten leftn vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 rightn trke vrst vss sky130_fd_pr__nfet_01v8 ad=1.0725 pd=6.83 as=2.015 ps=13.62 w=6.5 l=0.15
X3 leftn hld leftp vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X4 vss rightp voutn voutn sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X5 vdd vbp voutp vdd sky130_fd_pr__pfet_01v8 ad=1.55875 pd=11.04 as=1.55875 ps=11.04 w=10.75 l=0.5
X6 rightn leftn sky130_fd_pr__cap_mim_m3_1 l=12.25 w=12.25
X7 voutp vss sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X8 vss vss sky130_fd_pr__cap_mim_m3_1 l=12.25 w=12.25
X9 a_12_40# trk vdd vdd sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X10 a_30_44# a_12_40# vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X11 gatep vdd a_30_44# vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X12 vinn gaten a_8_n20# vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X13 a_9_n30# a_8_n20#
+ sky130_fd_pr__cap_mim_m3_1 l=14 w=14
.ends musth_core
