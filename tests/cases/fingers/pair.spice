* pair, extracted by Magic
.subckt pair a b g vdd vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.5 ps=4.2 w=1 l=0.15
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.8 as=0.1 ps=1.4 w=1 l=0.15
X2 b g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X3 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.15
X4 a b vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
X5 a vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X6 a b sky130_fd_pr__res_high_po_0p35 l=3.5
Cw0 a b 1.5e-16
.ends pair
