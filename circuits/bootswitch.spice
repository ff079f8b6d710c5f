* Bootstrapped sampling switch S1 with its clock doubler

.subckt bootswitch in out gate trk hld vdd vss

* clock inverter
* The strong pfet turns M10 on fast as trk falls. The weak nfet lets trkb fall slowly as trk rises,
* so that M10 still holds the S1 gate while p falls and M8 takes over.
XMinvp trkb trk vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMinvn trkb trk vss vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
* 40 fF keeps the trk edges from kicking trkb above vdd through the overlap capacitance.
XCtrkb trkb vss sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5

* clock doubler
* The cross-coupled pair keeps n1 and n2 between vdd and about 1.7 vdd, so M3 sees less than vdd
* from gate to source. It starts from zero charge because each side conducts once its partner's
* node rises.
* M1, M2 and M3 share a p-well in a deep n-well tied to vdd, since their gates rise 0.75 vdd above
* their sources and would see over 1.95 V to a body at vss.
XM1 vdd n2 n1 vdd sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 vdd n1 n2 vdd sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 50 fF, ten times the M3 gate and M1/M2 junctions
* C2 is kicked by hld, which rises only after the top plate has recovered from the gate discharge.
XC1 n1 trk sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC2 n2 hld sky130_fd_pr__cap_mim_m3_1 W=5 L=5
* 12.5 fF from each pumped node to vss divides the pump step to about 0.75 vdd, so n1 never stands
* a whole supply above n2, while n2 still lifts M3's gate far enough to refill the top plate to vdd.
XC1div n1 vss sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
XC2div n2 vss sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5

* bootstrap capacitor charge in hold
* M3 refills the top plate in 12 ns, M12 grounds the bottom plate. M12 is wide because it also
* holds the bottom plate while the gate charges at the start of track.
XM3 vdd n2 top vdd sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM12 bottom release vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* delayed bottom-plate release
* M12 lets go of the bottom plate about 0.2 ns after trk rises, once the gate has charged and M11
* conducts, so the capacitor never floats. The weak nfet delays only that edge.
XMreleasep release trk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMreleasen release trk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 20 fF keeps the trk edges from kicking release past the rails through the overlap capacitance.
XCrelease release vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2

* 400 fF, more than five times the 70 fF on the gate node, so the gate reaches vin + 0.84 vdd
XCboot top bottom sky130_fd_pr__cap_mim_m3_1 W=14 L=14

* gate drive in track
* M5 starts the turn-on by pulling p to the grounded bottom plate. M9 then keeps p on the bottom
* plate as it follows the input, so M8 never sees more than vdd from gate to source.
XM8 gate p top top sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4 p gate top top sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 p trk bottom vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* M6 parks p at vdd in hold. Without it M8 and M9 can latch with the gate near 0.85 V at ss, 85 C.
XM6 p trk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 35 fF on p holds the kick of the trk edge through the overlap of M5 and M6 to about 14 mV.
XCp p vss sky130_fd_pr__cap_mim_m3_1 W=4.2 L=4.2
XM9 p gate bottom vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11 in gate bottom vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate discharge in hold
* M7 (gate at vdd) keeps M10 below vdd while the gate starts at vin + vdd. The pair is sized with
* M12 so that the top plate minus the gate stays below 1.95 V as trk falls.
XM7 gate vdd mid vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10 mid trkb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sampling switch
* W = 20 gives about 45 ohm at mid input at typical, inside the 60 ohm budget with body effect.
* Four fingers share the drain.
XS1 in gate out vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=12.32 ps=18.48

.ends bootswitch
