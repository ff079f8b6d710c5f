* Non-overlapping clock generator for the sampling switches

.subckt clkgen clk trke trk hld vdd vss

* clock input
* Three small inverters give about 0.1 ns of the 0.3 ns from clk to trke and load the pin with 3 fF.
XMclock1p clock1 clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclock1n clock1 clk vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMclock2p clock2 clock1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclock2n clock2 clock1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMclock3p clock3 clock2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclock3n clock3 clock2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* track side of the latch
* track = NOR(clock3, hold_return). The stacked pfets are four times the nfets, so that the
* output rises about as fast as it falls.
XMtrackpa track_stack clock3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtrackpb track hold_return track_stack vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtrackna track clock3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtracknb track hold_return vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hld feedback delay
* L = 0.25 sets the gap from hld falling to trke rising near 0.3 ns. The trk path adds about
* 0.12 ns, so both rising gaps stay within 0.2 to 0.6 ns at every corner.
XMholdreturn1p hold_return1 hld vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMholdreturn1n hold_return1 hld vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMholdreturn2p hold_return hold_return1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMholdreturn2n hold_return hold_return1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold side of the latch
* hold = NOR(clk, track_return), sized as the track side
XMholdpa hold_stack clk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMholdpb hold track_return hold_stack vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMholdna hold clk vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMholdnb hold track_return vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* trk feedback delay
* L = 0.35, taken from the trk output, sets the gap from trk falling to hld rising near 0.36 ns.
XMtrackreturn1p track_return1 trk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMtrackreturn1n track_return1 trk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtrackreturn2p track_return track_return1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMtrackreturn2n track_return track_return1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* trke driver
* The output stage drives both S2 gates and the line, about 70 fF, with edges under 120 ps at ss.
* Its first stage also drives the trk NAND.
XMtrke1p trke_drive track vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMtrke1n trke_drive track vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtrke2p trke trke_drive vdd vdd sky130_fd_pr__pfet_01v8 W=9 L=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMtrke2n trke trke_drive vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* trk driver
* trk = NAND(trke_drive, not trke), so it rises with trke but falls only after trke has fallen and
* passed the three small inverters of the trke_late chain. That gives the 0.15 to 0.4 ns lead at
* the falling edge without adding the same delay at the rising edge.
XMlate1p trke_late1 trke vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMlate1n trke_late1 trke vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMlate2p trke_late2 trke_late1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMlate2n trke_late2 trke_late1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMlate3p trke_late trke_late2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMlate3n trke_late trke_late2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The series nfets are twice the width of an inverter's, so the NAND pulls down as fast as it pulls up.
XMtrknanda trk_stage1 trke_drive vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtrknandb trk_stage1 trke_late vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtrknandc trk_stage1 trke_drive trk_nand_stack vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtrknandd trk_nand_stack trke_late vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The output stage drives the two bootstrap inputs and the line, about 160 fF, with edges under
* 60 ps. Sharp trk edges keep the S1 gate discharge well ahead of hld.
XMtrk2p trk_stage2 trk_stage1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMtrk2n trk_stage2 trk_stage1 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMtrk3p trk trk_stage2 vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMtrk3n trk trk_stage2 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* hld driver
* The output stage drives the 60 um S3 gate and the line, about 130 fF, with edges under 120 ps at ss.
XMhld1p hld_drive hold vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMhld1n hld_drive hold vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMhld2p hld hld_drive vdd vdd sky130_fd_pr__pfet_01v8 W=14 L=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
XMhld2n hld hld_drive vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* wire loads
* clock line from the macro pin, about 16 fF
XCwire_clk clk vss sky130_fd_pr__cap_mim_m3_1 W=2.8 L=2.8

.ends clkgen
