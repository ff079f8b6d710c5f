* Bias of MUSTH: DAC mirror gates, follower source gate and reset level

.subckt bias iref vbp vbn vbnc vrst vdd vss

* Input cascode mirror
* The resistor drop lifts the cascode gate, so the L = 1 device's drain sits near 0.3 V and the
* DAC sinks copy it at 1 uA per um. Fingers of 1.67 um, near the DAC's 1.6 um.
XRlift iref vbn vss sky130_fd_pr__res_high_po W=0.35 L=14
XMin_cascode vbn iref in_foot vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=12 ad=2.8998 as=3.3831 pd=23.4798 ps=27.3931
XMin in_foot vbn vss vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=12 ad=2.8998 as=3.3831 pd=23.4798 ps=27.3931
* vbnc carries no DC current. The resistor keeps the DAC's switching off the input node.
XRcascode iref vbnc vss sky130_fd_pr__res_high_po W=0.35 L=5

* Follower source gate
* 10 uA from the mirror into a pfet diode of the followers' length, 1 uA per um. The resistor
* drops 0.4 V below the pfet's drain, so its drain sits near the followers' sources (0.5 to 0.7 V
* below vdd) and channel-length modulation does not take 5% off their current.
XMvbp_cascode vbp vbnc vbp_foot vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=6 ad=1.4499 as=1.9332 pd=11.7399 ps=15.6532
XMvbp_sink vbp_foot vbn vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=6 ad=1.4499 as=1.9332 pd=11.7399 ps=15.6532
XRvbp vbp_drain vbp vss sky130_fd_pr__res_high_po W=0.35 L=44
XMvbp vbp_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Reference for the reset level
* A wide, long nfet diode near its zero temperature coefficient current (about 12 uA per square)
* moves only 4% over the corners. The divider takes 0.53 of it, 0.45 V at typical.
XMztc_source ztc vbp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMztc ztc ztc vss vss sky130_fd_pr__nfet_01v8 W=10 L=16 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRtop ztc tap vss sky130_fd_pr__res_high_po W=0.35 L=203
XRbottom tap vss vss sky130_fd_pr__res_high_po W=0.35 L=227

* Servo amplifier
* It sets the follower gate so that the mean of vrst equals the tap. The lvt pair keeps its tail
* out of triode at 1.7 V, ss, -40 C with inputs at 0.45 V. Bodies are tied to the tail.
XMtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsense sense_drain vrst tail tail sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMref amp_out tap tail tail sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMload_diode sense_drain sense_drain vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload amp_out sense_drain vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* second stage, at the load's current density so that the amplifier has no systematic offset
XMgate_source gate vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMgate_sink gate amp_out vss vss sky130_fd_pr__nfet_01v8 W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* The follower gates see vrst through their gate-source capacitance, about 0.1 pF. The 0.5 pF holds
* the gate while vrst steps. With no capacitor here the gate followed vrst and nothing corrected it.
XCgate gate vss sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
* Miller capacitor, with a resistor that moves its zero into the left half plane
XRzero amp_out miller vss sky130_fd_pr__res_high_po W=0.35 L=12
XCmiller miller gate sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8

* Output stage, a flipped voltage follower with a push device
* Mfollow carries the fixed 20 uA of its source, so vrst sits one gate-source voltage below the gate
* while Mshunt sinks whatever the load returns. Mpush sources on large steps.
XMfollow_source shunt_gate vbp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMfollow shunt_gate gate vrst vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMshunt vrst shunt_gate vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMpush vdd gate vrst vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* Start-up
* Until the follower conducts, its source pulls the shunt gate to vdd, and this follower lifts the
* gate to within a threshold of it. Once running the shunt gate sits 0.3 V below the gate, so it is off.
XMstart vdd shunt_gate gate vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Damping of the shunt gate
* Against the 7.4 pF on vrst the loop rang at 170 MHz. Above 6 MHz the resistor loads the shunt
* gate, which drops the loop gain to about ten where it crosses and leaves it well damped.
XRdamp shunt_gate damp vss sky130_fd_pr__res_high_po W=0.35 L=19
XCdamp damp vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25

* Decoupling, 5 pF
XCdecouple vrst vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50

.ends bias
