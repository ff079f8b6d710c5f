* Bias of MUSTH: DAC mirror gates, follower source gate and reset level

.subckt bias iref vbp vbn vbnc vrst vdd vss

* Input cascode mirror
* The resistor drop lifts the cascode gate, so the L = 3 device's drain sits 0.29 to 0.38 V up,
* at least 80 mV above its saturation voltage, and the DAC sinks copy it at 2 uA per um. Fingers
* of 0.83 um, near the DAC's 0.9 um, and the cascode at the DAC cascodes' 4 uA per um.
XRlift iref vbn vss sky130_fd_pr__res_high_po W=0.35 L=17
XMin_cascode vbn iref in_foot vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=11 ad=0.7909 as=0.7909 pd=8.9345 ps=8.9345
XMin in_foot vbn vss vss sky130_fd_pr__nfet_01v8 W=10 L=3 nf=12 ad=1.45 as=1.6917 pd=13.48 ps=15.7267
* vbnc carries no DC current. The resistor keeps the DAC's switching off the input node.
XRcascode iref vbnc vss sky130_fd_pr__res_high_po W=0.35 L=5

* Follower source gate
* 20 uA from the mirror into a pfet diode of the followers' length, 1 uA per um. Against the
* 2.7 pF of follower gates 10 uA settled too slowly to 0.5% of the follower current. The resistor
* drops 0.4 V below the pfet's drain, so its drain sits near the followers' sources (0.5 to 0.7 V
* below vdd) and channel-length modulation does not take 5% off their current.
XMvbp_cascode vbp vbnc vbp_foot vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=11 ad=0.7909 as=0.7909 pd=8.9345 ps=8.9345
XMvbp_sink vbp_foot vbn vss vss sky130_fd_pr__nfet_01v8 W=10 L=3 nf=12 ad=1.45 as=1.6917 pd=13.48 ps=15.7267
XRvbp vbp_drain vbp vss sky130_fd_pr__res_high_po W=0.35 L=22
XMvbp vbp_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* Start-up pull-down of vbp
* The supply ramp carries vbp up with vdd, and the 20 uA sink alone would take about 100 ns to
* pull it down.
* The detector pfet copies the diode at two fifths of its current and lets the pull-down go once
* it carries the 1.3 uA of its sink, before vbp reaches its final value. Once running
* the detector sits at vdd and the pull-down is off.
XMvbp_detect detect vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMvbp_detect_sink detect vbn vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=3 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMkick_p kick detect vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMkick_n kick detect vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* A stronger pull-down drives vbp below its final value while the detector turns. The followers
* then start at far more than their current, and their outputs rise fast enough to lift the
* DAC's bit inverters 0.09 V above the supply.
XMkick vbp kick vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Reference for the reset level
* An nfet diode near its zero temperature coefficient current (about 12 uA per square) moves
* 6% over the corners. The divider takes 0.55 of it, 0.49 V at typical, and the replica and
* servo below take 32 to 42 mV off that. The diode is short so that its 0.06 pF settles with the
* rest of the reference.
XMztc_source ztc vbp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMztc ztc ztc vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=4 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRtop ztc tap vss sky130_fd_pr__res_high_po W=0.35 L=193
XRbottom tap vss vss sky130_fd_pr__res_high_po W=0.35 L=237

* Follower replica
* The servo compares the tap with this copy of the output follower instead of vrst itself. The
* copy follows the gate at once, so the servo does not wind up while 7.4 pF of vrst catch up
* with the gate, and it does not see the switched load. The copy runs at the output follower's
* 0.5 uA per square, and vrst's accuracy rests on their match and on the servo's offset. At
* L = 1 its area is four times that of a 2/0.5 copy, and its threshold sits 28 mV below the
* follower's at every corner, within 1.5 mV.
XMpredict vdd gate predict vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpredict_sink predict vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Servo amplifier
* A single stage drives the gate, so no inner node winds up. The lvt pair keeps its tail out of
* triode at 1.7 V, ss, -40 C with inputs at 0.45 V. Bodies are tied to the tail.
* The sizes set vrst's spread under mismatch. The pair's gm is close to that of the tail, the
* gate's source and the diodes, so each of their threshold errors moves vrst 1.6 to 2.2 times over.
* The tail and the gate's source run at L = 1 with three times the width of L = 0.5 for the same
* current, the pair at W = 8 and the diodes and the sink at twice the width.
XMtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMsense sense_drain predict tail tail sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMref ref_drain tap tail tail sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMsense_diode sense_drain sense_drain vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMref_diode ref_drain ref_drain vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The gate's source is twice the tail and its sink four times one half, in the same fingers, so
* the two balance with the pair balanced. At start-up the pair's half of the tail charges the
* mirror's gates while the source already lifts the gate. At L = 2, or with a wider pair, the
* sink came too late and start-up took five or more cycles.
XMgate_source gate vbp vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XMgate_sink gate ref_drain vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* Gate capacitors
* The ramp of vdd lifts the gate through 0.27 pF to 1.1 to 1.2 V, near its final 1.13 to 1.26 V,
* so the servo starts close to its end point. With the 0.035 pF to ground, the follower gates'
* 0.1 pF and the servo's 6 uA the gate slews at about 15 mV per ns. Against the larger mirror
* these keep the servo's crossing well below the mirror's pole. With 0.074 pF to ground the held
* outputs of the extracted core were still 1.01 mV from settled at the fourth read at ss_hot.
XCgate_supply gate vdd sky130_fd_pr__cap_mim_m3_1 W=11.6 L=11.6
XCgate gate vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4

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
* Mfollow's current and moves vrst, so its time constant (4 ns) is kept short. With 1.2 pF it was
* 21 ns and start-up took five to seven cycles.
XRdamp shunt_gate damp vss sky130_fd_pr__res_high_po W=0.35 L=19
XCdamp damp vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11

* Decoupling, 5 pF
XCdecouple vrst vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50

.ends bias
