* Bias of MUSTH: DAC mirror gates, follower source gate and reset level

.subckt bias iref vbp vbn vbnc vrst vdd vss

* Input cascode mirror
* The resistor drop lifts the cascode gate, so the L = 3 device's drain sits 0.29 to 0.38 V up,
* at least 80 mV above its saturation voltage. Fingers of 0.83 um, near the DAC's 0.9 um, and the
* cascode at the DAC cascodes' 4 uA per um, so the DAC sinks copy the mirror at 2 uA per um.
XRlift iref vbn vss sky130_fd_pr__res_high_po W=0.35 L=17
XMin_cascode vbn iref in_foot vss sky130_fd_pr__nfet_01v8 W=4.95 L=0.5 nf=11 ad=0.783 as=0.783 pd=8.88 ps=8.88
XMin in_foot vbn vss vss sky130_fd_pr__nfet_01v8 W=9.96 L=3 nf=12 ad=1.4442 as=1.6849 pd=13.44 ps=15.68
* vbnc carries no DC current. The resistor keeps the DAC's switching off the input node.
XRcascode iref vbnc vss sky130_fd_pr__res_high_po W=0.35 L=5

* Follower source gate
* 20 uA from the mirror into a pfet diode of the followers' length, 1 uA per um, fast enough for
* the 2.7 pF of follower gates. The resistor puts the diode's drain near the followers' sources
* (0.5 to 0.7 V below vdd), so channel-length modulation does not lower their current.
XMvbp_cascode vbp vbnc vbp_foot vss sky130_fd_pr__nfet_01v8 W=4.95 L=0.5 nf=11 ad=0.783 as=0.783 pd=8.88 ps=8.88
XMvbp_sink vbp_foot vbn vss vss sky130_fd_pr__nfet_01v8 W=9.96 L=3 nf=12 ad=1.4442 as=1.6849 pd=13.44 ps=15.68
XRvbp vbp_drain vbp vss sky130_fd_pr__res_high_po W=0.35 L=22
XMvbp vbp_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* Start-up pull-down of vbp
* The supply ramp carries vbp up with vdd, and the 20 uA sink alone would take about 100 ns to
* pull it down. The detector copies the diode at two fifths of its current and lets the pull-down
* go once it carries the 1.3 uA of its sink, before vbp reaches its final value.
XMvbp_detect detect vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMvbp_detect_sink detect vbn vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=3 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMkick_p kick detect vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMkick_n kick detect vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Kept weak. A stronger pull-down drives vbp below its final value, and the followers then start
* hard enough to lift the DAC's bit inverters above the supply.
XMkick vbp kick vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Reference for the reset level
* An nfet diode near its zero temperature coefficient current (about 12 uA per square) moves 6%
* over the corners, and is short so that its 0.06 pF settles with the rest of the reference.
XMztc_source ztc vbp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMztc ztc ztc vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=4 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* The divider takes 0.55 of the diode, 0.49 V at typical, and the replica and servo take 32 to
* 42 mV off that. It is 20 equal segments, 9 above the tap and 11 below, interleaved in the layout
* with a dummy segment on vss at each end.
XRtop1 ztc top1 vss sky130_fd_pr__res_high_po W=0.35 L=21.5
XRtop2 top1 top2 vss sky130_fd_pr__res_high_po W=0.35 L=21.5
XRtop3 top2 top3 vss sky130_fd_pr__res_high_po W=0.35 L=21.5
XRtop4 top3 top4 vss sky130_fd_pr__res_high_po W=0.35 L=21.5
XRtop5 top4 top5 vss sky130_fd_pr__res_high_po W=0.35 L=21.5
XRtop6 top5 top6 vss sky130_fd_pr__res_high_po W=0.35 L=21.5
XRtop7 top6 top7 vss sky130_fd_pr__res_high_po W=0.35 L=21.5
XRtop8 top7 top8 vss sky130_fd_pr__res_high_po W=0.35 L=21.5
XRtop9 top8 tap vss sky130_fd_pr__res_high_po W=0.35 L=21.5
XRbottom1 tap bottom1 vss sky130_fd_pr__res_high_po W=0.35 L=21.5
XRbottom2 bottom1 bottom2 vss sky130_fd_pr__res_high_po W=0.35 L=21.5
XRbottom3 bottom2 bottom3 vss sky130_fd_pr__res_high_po W=0.35 L=21.5
XRbottom4 bottom3 bottom4 vss sky130_fd_pr__res_high_po W=0.35 L=21.5
XRbottom5 bottom4 bottom5 vss sky130_fd_pr__res_high_po W=0.35 L=21.5
XRbottom6 bottom5 bottom6 vss sky130_fd_pr__res_high_po W=0.35 L=21.5
XRbottom7 bottom6 bottom7 vss sky130_fd_pr__res_high_po W=0.35 L=21.5
XRbottom8 bottom7 bottom8 vss sky130_fd_pr__res_high_po W=0.35 L=21.5
XRbottom9 bottom8 bottom9 vss sky130_fd_pr__res_high_po W=0.35 L=21.5
XRbottom10 bottom9 bottom10 vss sky130_fd_pr__res_high_po W=0.35 L=21.5
XRbottom11 bottom10 vss vss sky130_fd_pr__res_high_po W=0.35 L=21.5
XRdummy1 vss vss vss sky130_fd_pr__res_high_po W=0.35 L=21.5
XRdummy2 vss vss vss sky130_fd_pr__res_high_po W=0.35 L=21.5

* Follower replica
* The servo compares the tap with this copy of the output follower instead of vrst itself, so it
* neither winds up while the 7.4 pF of vrst catch up nor sees the switched load. The copy runs at
* the output follower's 0.5 uA per square, and its threshold sits 28 mV below the follower's.
XMpredict vdd gate predict vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpredict_sink predict vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Servo amplifier
* A single stage drives the gate, so no inner node winds up. The lvt pair keeps its tail out of
* triode at 1.7 V, ss, -40 C with inputs at 0.45 V. Bodies are tied to the tail. The sizes set
* vrst's spread under mismatch (design notes, Bias). Each side of the pair and each diode is
* drawn as two devices, interleaved about a common centre.
* The tail runs at 5.8 uA so that the servo's inner nodes keep pace with their drawn wiring.
XMtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XMsense_a sense_drain predict tail tail sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsense_b sense_drain predict tail tail sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMref_a ref_drain tap tail tail sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMref_b ref_drain tap tail tail sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsense_diode_a sense_drain sense_drain vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsense_diode_b sense_drain sense_drain vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref_diode_a ref_drain ref_drain vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref_diode_b ref_drain ref_drain vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The gate's source is twice the tail and its sink four times one half, so the two balance with the
* pair balanced. The sink is eight devices of the diodes' size, as drawn, so that it copies them
* exactly. Written as one device with nf = 8, the model gives it 9% less current than eight single
* fingers, which moved vrst by 10 mV at the ss and ff corners.
XMgate_source gate vbp vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=1 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XMgate_sink1 gate ref_drain vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate_sink2 gate ref_drain vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate_sink3 gate ref_drain vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate_sink4 gate ref_drain vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate_sink5 gate ref_drain vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate_sink6 gate ref_drain vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate_sink7 gate ref_drain vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate_sink8 gate ref_drain vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Gate capacitors
* The ramp of vdd lifts the gate through 0.27 pF towards its final 1.13 to 1.26 V, so the servo
* starts near its end point. The 0.13 pF to ground slows the gate enough that it does not run past
* its final value while the servo's inner nodes, with their drawn wiring, catch up.
XCgate_supply gate vdd sky130_fd_pr__cap_mim_m3_1 W=11.6 L=11.6
XCgate gate vss sky130_fd_pr__cap_mim_m3_1 W=8 L=8

* Output stage, a flipped voltage follower with a push device
* Mfollow carries the fixed 20 uA of its source, so vrst sits one gate-source voltage below the gate
* while Mshunt sinks whatever the load returns. Mpush sources on large steps.
XMfollow_source shunt_gate vbp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMfollow shunt_gate gate vrst vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMshunt vrst shunt_gate vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMpush vdd gate vrst vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* Damping of the shunt gate
* Against the 7.4 pF on vrst the loop rang at 170 MHz. Above 40 MHz the resistor loads the shunt
* gate and drops the loop gain where it crosses. Any charge the capacitor lacks is taken from
* Mfollow's current and moves vrst, so its time constant is kept at 4 ns.
XRdamp shunt_gate damp vss sky130_fd_pr__res_high_po W=0.35 L=19
XCdamp damp vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11

* Decoupling, 5 pF in four units, since the kit's MIM is at most 30 um a side
XCdecouple_a vrst vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCdecouple_b vrst vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCdecouple_c vrst vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCdecouple_d vrst vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25

.ends bias
