Flat core in the form that an extraction gives, inside a macro
.subckt core vin vout vdd vss
X0 a_120_n45# vin vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 vout a_120_n45# vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X2 vout vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2
C0 a_120_n45# vss 1.52f
C1 vout vss 0.8f
.ends
.subckt macro in out vdd vss
Xcore in out vdd vss core
Xbuffer out spare vdd vss core
.ends
Xdut input output vdd 0 macro
.end
