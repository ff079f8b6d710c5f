* Non-overlapping clock generator for the sampling switches

.subckt clkgen clk trke trk hld vdd vss

* Device voltage sets most sizes below. A lightly loaded node overshoots the rail when a fast
* edge reaches the gate of the device that drives it, so each node sees a slow edge or carries a
* load well above its driver's gate-drain capacitance. The drawn block adds 4 to 20 fF of wiring
* to every node, and the MIM loads are sized with that wiring counted.

* clock input
* One inverter loads the pin with 3 fF. The 11 fF load keeps clock3 within 50 mV of the rails
* against the pin's 100 ps edges and the clk wiring beside it.
XMclockp clock3 clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclockn clock3 clk vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCclock clock3 vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2

* track side of the latch
* track = NOR(clock3, hold_return). The stacked pfets are eight times the nfets, so that track
* rises fast enough into its 15 fF of wiring to keep the rising gap short at ss. The feedback
* pfet sits at the output, so that the clock3 pfet ties the stack node to vdd while the feedback
* is off. The stack load limits the node's step when clock3 turns its pfet off.
XMtrackpa track_stack clock3 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtrackpb track hold_return track_stack vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtrackna track clock3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtracknb track hold_return vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCtrack_stack track_stack vss sky130_fd_pr__cap_mim_m3_1 W=1.66 L=1.66

* hld feedback delay
* The MIM loads set the gap from hld falling to trk rising and keep both nodes within 50 mV of
* the rails as hld switches. The first pfet is wider than its nfet, since its rising edge starts
* that gap and its node carries 6 fF of wiring. The second pfet is small, since hold_return rises
* while track is already low, and a larger one would throw more charge on hold_return as it turns
* off.
XMholdreturn1p hold_return1 hld vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMholdreturn1n hold_return1 hld vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XChold_return1 hold_return1 vss sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
XMholdreturn2p hold_return hold_return1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMholdreturn2n hold_return hold_return1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XChold_return hold_return vss sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1

* hold side of the latch
* hold = NOR(clk, track_return), ordered as the track side. Its pfets are smaller than the track
* side's, since the gap from trk falling to hld rising has more room. The stack node takes the raw
* clock edge through the top pfet, and its overlap lifts the node above vdd as clk rises, so the
* node carries 19 fF with its wiring.
XMholdpa hold_stack clk vdd vdd sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMholdpb hold track_return hold_stack vdd sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMholdna hold clk vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMholdnb hold track_return vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XChold_stack hold_stack vss sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6

* trk feedback delay
* The first load sets the gap from trk falling to hld rising and keeps track_return1 within the
* rails as trk rises. The second limits the kick on track_return as track_return1 switches, since
* the hold latch's nfet takes it. The pfets are sized as in the hld feedback, for the same reasons.
XMtrackreturn1p track_return1 trk vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMtrackreturn1n track_return1 trk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCtrack_return1 track_return1 vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XMtrackreturn2p track_return track_return1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtrackreturn2n track_return track_return1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCtrack_return track_return vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* trke driver
* The output stage drives both S2 gates (W = 26 each) and the line, about 140 fF, with
* edges of about 150 ps at ss. Its first stage also drives the trk NAND across the block, and
* its load keeps trke_drive within 50 mV of the rails as track switches.
XMtrke1p trke_drive track vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMtrke1n trke_drive track vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCtrke_drive trke_drive vss sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
XMtrke2p trke trke_drive vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32
XMtrke2n trke trke_drive vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trk driver
* trk = NAND(trke_drive, trke_late), and trke_late is trke delayed and inverted, so trk rises
* with trke but falls only after trke has fallen and passed the RC delay. That gives the lead at
* the falling edge without adding the same delay at the rising edge.
* The poly resistor, about 2.4 kohm, and the inverter's gates and wiring slow the edge into the
* inverter, so that it throws little channel charge on trke_late. Its strong pfet raises the
* switching point, so that trke_late rises early enough to keep the lead short at ss.
XRlate trke trke_delayed vss sky130_fd_pr__res_high_po W=0.35 L=1.4
XMlatep trke_late trke_delayed vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMlaten trke_late trke_delayed vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
* A small nfet gated by track pulls trke_late down at the start of the rising edge, before the
* slow ramp on trke_delayed reaches the inverter's high switching point, where the Miller current
* would lift trke_late above vdd. That edge has no timing role, since trke_drive already holds
* the NAND output high. In hold, track is low and the nfet is off.
XMlateclear trke_late track vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* trke_late drives the bottom nfet, away from the output's edges. The keeper ties the stack node
* to ground while track is high, since the node would otherwise float when trke_late falls. It is
* small, since its own channel charge lands on the stack node when track falls. The trke_drive
* pfet pulls the output up at the rising edge and is the larger. The trke_late pfet only holds
* the output and is small, since its channel charge lands on trk_stage1 when trke_late rises.
XMtrknanda trk_stage1 trke_drive vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtrknandb trk_stage1 trke_late vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtrknandc trk_stage1 trke_drive trk_nand_stack vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMtrknandd trk_nand_stack trke_late vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMkeeper trk_nand_stack track vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* The output stage drives the two bootstrap inputs and the line, about 160 fF, at a set rate, so
* that its edges do not kick the bootstrap's small nodes past the rails. The hold gap keeps the
* slower S1 gate discharge ahead of hld at every corner. The middle stage is sized for the
* wiring on trk_stage1.
XMtrk2p trk_stage2 trk_stage1 vdd vdd sky130_fd_pr__pfet_01v8 W=3.2 L=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMtrk2n trk_stage2 trk_stage1 vss vss sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
* trk_stage1 rises within about 60 ps, once the NAND's nfet lets go, which is faster than the
* middle pfet can return the charge that its overlap throws on trk_stage2. The kick is set by
* charge sharing, so the load on trk_stage2, 17 fF besides its wiring and the output gates,
* holds it to about 40 mV past either rail.
XCtrk_stage2 trk_stage2 vss sky130_fd_pr__cap_mim_m3_1 W=2.9 L=2.9
XMtrk3p trk trk_stage2 vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMtrk3n trk trk_stage2 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* hld driver
* The output stage drives the 60 um S3 gate, both doubler capacitors and the line, about
* 230 fF. The load on the first stage's output, 19 fF with its wiring, sets the rate of hld and
* limits the kick on hld_drive as hold rises.
XMhld1p hld_drive hold vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMhld1n hld_drive hold vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XChld_drive hld_drive vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XMhld2p hld hld_drive vdd vdd sky130_fd_pr__pfet_01v8 W=14 L=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
XMhld2n hld hld_drive vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends clkgen
