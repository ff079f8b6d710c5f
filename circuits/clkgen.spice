* Non-overlapping clock generator for the sampling switches

.subckt clkgen clk trke trk hld vdd vss

* Device voltage sets most sizes below. When a fast edge reaches a gate, the channel charge
* of the device that turns off lands on its output before the other device pulls it, and
* a lightly loaded node overshoots the rail. At ff, 1.9 V every node must stay within
* 50 mV of the rails, so each gate sees a slow edge or drives a MIM load well above its own
* gate-drain capacitance. Stacked nodes never float next to a switching output.

* clock input
* One inverter loads the pin with 3 fF. The 4.5 fF load keeps clock3 within 50 mV of the
* rails with 100 ps edges at the pin.
XMclockp clock3 clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclockn clock3 clk vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCclock clock3 vss sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5

* track side of the latch
* track = NOR(clock3, hold_return). The stacked pfets are six times the nfets, so that track
* rises fast enough to keep the rising gaps under 0.6 ns at ss. The feedback pfet sits at
* the output. With it at vdd, the stack node floated 0.24 V above vdd after the feedback
* turned it off. 10 fF on the stack node limits its step when clock3 turns its pfet off
* (5 fF left 47 mV above vdd at ff, 1.9 V).
XMtrackpa track_stack clock3 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMtrackpb track hold_return track_stack vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMtrackna track clock3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtracknb track hold_return vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCtrack_stack track_stack vss sky130_fd_pr__cap_mim_m3_1 W=2.24 L=2.24

* hld feedback delay
* The MIM loads set the gap from hld falling to trk rising near 0.31 ns at ff and 0.59 ns at
* ss, -40 C, 1.7 V. They are smaller than in the first cut, since the slower trk rise adds to
* that gap. The second pfet is
* small, since hold_return rises while track is already low, and a larger one threw more
* charge on hold_return as it turned off.
XMholdreturn1p hold_return1 hld vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMholdreturn1n hold_return1 hld vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XChold_return1 hold_return1 vss sky130_fd_pr__cap_mim_m3_1 W=1.3 L=1.3
XMholdreturn2p hold_return hold_return1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMholdreturn2n hold_return hold_return1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XChold_return hold_return vss sky130_fd_pr__cap_mim_m3_1 W=1.87 L=1.87

* hold side of the latch
* hold = NOR(clk, track_return), ordered as the track side. Its pfets stay at 2 um, since the
* gap from trk falling to hld rising has room. The stack node takes the raw clock edge through
* the top pfet, so it carries 12 fF. With 5 fF it rose 52 mV above vdd at ss, -40 C, 1.9 V.
XMholdpa hold_stack clk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMholdpb hold track_return hold_stack vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMholdna hold clk vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMholdnb hold track_return vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XChold_stack hold_stack vss sky130_fd_pr__cap_mim_m3_1 W=2.45 L=2.45

* trk feedback delay
* 8 fF on the first node sets the gap from trk falling to hld rising near 0.29 ns at ff and
* 0.59 ns at ss, -40 C, 1.7 V. 6 fF on the second node limits its kick as track_return1
* switches. With 3.9 fF the hold latch's nfet saw 1.949 V at ff, -40 C, 1.9 V. The second pfet
* is small for the same reason as in the hld feedback.
XMtrackreturn1p track_return1 trk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMtrackreturn1n track_return1 trk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCtrack_return1 track_return1 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XMtrackreturn2p track_return track_return1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtrackreturn2n track_return track_return1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCtrack_return track_return vss sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73

* trke driver
* The output stage drives both S2 gates (W = 26 each) and the line, about 140 fF, with
* edges of about 150 ps at ss. Its first stage also drives the trk NAND, and 6.5 fF on its
* output keeps the overshoot within 50 mV as track switches.
XMtrke1p trke_drive track vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMtrke1n trke_drive track vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCtrke_drive trke_drive vss sky130_fd_pr__cap_mim_m3_1 W=1.8 L=1.8
XMtrke2p trke trke_drive vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32
XMtrke2n trke trke_drive vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trk driver
* trk = NAND(trke_drive, not trke), so it rises with trke but falls only after trke has fallen
* and passed the RC delay. That gives the 0.15 to 0.4 ns lead at the falling edge without
* adding the same delay at the rising edge.
* The poly resistor, about 2 kohm, and 5 fF slow the edge into the inverter, so that it throws
* little channel charge on trke_late. Its strong pfet raises the switching point, so that
* trke_late rises early enough to keep the lead within 0.4 ns at ss. With a weaker nfet the
* pfet's charge pushed trke_late above vdd before the nfet pulled it down.
XRlate trke trke_delayed vss sky130_fd_pr__res_high_po W=0.35 L=1.4
XCtrke_delayed trke_delayed vss sky130_fd_pr__cap_mim_m3_1 W=1.58 L=1.58
XMlatep trke_late trke_delayed vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMlaten trke_late trke_delayed vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XCtrke_late trke_late vss sky130_fd_pr__cap_mim_m3_1 W=1.9 L=1.9
* trke_late falls only as the slow ramp on trke_delayed passes the high switching point, and
* over that ramp the weakening pfet let the Miller current lift trke_late 52 mV above vdd at
* ss, -40 C, 1.9 V. A small nfet gated by track pulls it down at the start of the rising edge,
* before the ramp. That edge of trke_late has no timing role, since trke_drive already holds
* the NAND output high. In hold, track is low and the nfet is off.
XMlateclear trke_late track vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* trke_late drives the bottom nfet, since at the output its gate took the NAND's rising edge.
* The stack node is then left floating when trke_late falls, and the bottom nfet's channel
* charge took it 0.2 V below ground for the whole track phase. The keeper nfet ties it to
* ground while track is high. It is small, since its own channel charge lands on the stack
* node when track falls. The trke_drive pfet pulls the output up at the rising edge and is
* the larger. The trke_late pfet only holds the output and is kept small, since its channel
* charge lands on trk_stage1 when trke_late rises.
XMtrknanda trk_stage1 trke_drive vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMtrknandb trk_stage1 trke_late vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtrknandc trk_stage1 trke_drive trk_nand_stack vss sky130_fd_pr__nfet_01v8 W=2.4 L=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMtrknandd trk_nand_stack trke_late vss vss sky130_fd_pr__nfet_01v8 W=2.4 L=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMkeeper trk_nand_stack track vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XCtrk_stage1 trk_stage1 vss sky130_fd_pr__cap_mim_m3_1 W=1.58 L=1.58
* The output stage drives the two bootstrap inputs and the line, about 160 fF, at a set rate.
* Its edges are 48 to 67 ps at ff, 1.9 V and 77 to 83 ps at ss, -40 C, 1.7 V, against 36 to
* 40 ps at ff with the first cut's 28/15 um stage, whose edges kicked the bootstrap's small nodes
* past the rails. Slower edges delay the S1 gate discharge behind trk, and the hold gap below
* keeps it ahead of hld at every corner. 5 fF on trk_stage1 keeps its fast NAND edges from
* kicking trk_stage2 past the rails now that the middle stage is smaller.
XMtrk2p trk_stage2 trk_stage1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMtrk2n trk_stage2 trk_stage1 vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMtrk3p trk trk_stage2 vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMtrk3n trk trk_stage2 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* hld driver
* The output stage drives the 60 um S3 gate, both doubler capacitors and the line, about
* 230 fF. 14 fF on the first stage's output sets the rate of hld, 96 to 82 ps at ff and
* 155 to 128 ps at ss, -40 C, 1.7 V, and limits the kick on hld_drive as hold rises.
XMhld1p hld_drive hold vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMhld1n hld_drive hold vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XChld_drive hld_drive vss sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XMhld2p hld hld_drive vdd vdd sky130_fd_pr__pfet_01v8 W=14 L=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
XMhld2n hld hld_drive vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends clkgen
