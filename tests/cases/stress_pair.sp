Two-level netlist for the stress scan
.subckt inverter in out vdd vss
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XMn out in vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
XCload out vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
.ends inverter
.subckt pair a b vdd vss
Xfirst a mid vdd vss inverter
Xsecond mid
+ b vdd vss inverter
.ends pair
Xdut input output vdd 0 pair
Xother input spare vdd 0 inverter
* A second definition is ignored, as ngspice does.
.subckt inverter in out vdd vss
XMextra out in vss vss sky130_fd_pr__nfet_01v8 W=9 L=0.15
.ends inverter
.end
