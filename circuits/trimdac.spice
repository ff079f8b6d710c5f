* Six-bit binary trim DAC, current steered between voutp and voutn

.subckt trimdac voutp voutn trim5 trim4 trim3 trim2 trim1 trim0 vbn vbnc vdd vss

* Sinks at vbn
* Units of 0.9/3 um, so each bit is a whole number of 1.8 uA units and the full
* scale is 113.4 uA. That gives an LSB of 0.93 mV differential at typical and at
* least 23.9 mV of range each way, the least at ss, -40 C. With 1.6 uA units the
* range there was 20.6 mV, under the 22 mV that leaves 10% for follower gm.
* The long narrow unit runs near 0.22 V of saturation voltage, so its gm per uA
* is half that of the 1.8/1 um unit, and so is its thermal noise in hold.
* The kit scales its corner shift of threshold with each instance's total width, so at ss
* and ff the wide segments below move by a few percent against the LSB (0.26 LSB of DNL at
* ss, -40 C). The extraction lists every finger as a 0.9 um device, so all units move alike
* and the DNL is gone, but the unit is 3.3% weaker there and the range is 23.1 mV.
* Each line is one segment as layout/trimdac.tcl draws it, so that LVS matches device for
* device. Every segment is a whole number of the one unit. The MSB and bit 4 are four segments
* each, bits 3 and 2 two each, placed symmetrically about the row's centre, so that a gradient
* along the row leaves each bit's current unchanged.
XMsink5a foot5a vbn vss vss sky130_fd_pr__nfet_01v8 W=7.2 L=3 nf=8 ad=1.044 as=1.305 pd=9.52 ps=11.9
XMsink5b foot5b vbn vss vss sky130_fd_pr__nfet_01v8 W=7.2 L=3 nf=8 ad=1.044 as=1.305 pd=9.52 ps=11.9
XMsink5c foot5c vbn vss vss sky130_fd_pr__nfet_01v8 W=7.2 L=3 nf=8 ad=1.044 as=1.305 pd=9.52 ps=11.9
XMsink5d foot5d vbn vss vss sky130_fd_pr__nfet_01v8 W=7.2 L=3 nf=8 ad=1.044 as=1.305 pd=9.52 ps=11.9
XMsink4a foot4a vbn vss vss sky130_fd_pr__nfet_01v8 W=3.6 L=3 nf=4 ad=0.522 as=0.783 pd=4.76 ps=7.14
XMsink4b foot4b vbn vss vss sky130_fd_pr__nfet_01v8 W=3.6 L=3 nf=4 ad=0.522 as=0.783 pd=4.76 ps=7.14
XMsink4c foot4c vbn vss vss sky130_fd_pr__nfet_01v8 W=3.6 L=3 nf=4 ad=0.522 as=0.783 pd=4.76 ps=7.14
XMsink4d foot4d vbn vss vss sky130_fd_pr__nfet_01v8 W=3.6 L=3 nf=4 ad=0.522 as=0.783 pd=4.76 ps=7.14
XMsink3a foot3a vbn vss vss sky130_fd_pr__nfet_01v8 W=3.6 L=3 nf=4 ad=0.522 as=0.783 pd=4.76 ps=7.14
XMsink3b foot3b vbn vss vss sky130_fd_pr__nfet_01v8 W=3.6 L=3 nf=4 ad=0.522 as=0.783 pd=4.76 ps=7.14
XMsink2a foot2a vbn vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=3 nf=2 ad=0.261 as=0.522 pd=2.38 ps=4.76
XMsink2b foot2b vbn vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=3 nf=2 ad=0.261 as=0.522 pd=2.38 ps=4.76
XMsink1 foot1 vbn vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=3 nf=2 ad=0.261 as=0.522 pd=2.38 ps=4.76
XMsink0 foot0 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.9 L=3 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
* One unit at each end of the row, every terminal on vss, gives the end segments the same
* neighbours as the others. netgen counts such dummies, so they are written here too.
XMdummy_left vss vss vss vss sky130_fd_pr__nfet_01v8 W=0.9 L=3 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMdummy_right vss vss vss vss sky130_fd_pr__nfet_01v8 W=0.9 L=3 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38

* Cascodes at vbnc, same current density as the bias cascode, so each
* sink drain sits at the bias diode's drain voltage. Above a few hundred MHz the
* sink drain's capacitance passes the cascode's channel noise to the output, and
* a quarter of the sink's width keeps both that capacitance and the cascode's gm
* small.
* Each cascode segment stands on its sink segment with its own foot. Joined along the row, the
* feet would carry the strap's capacitance on the node that passes the cascodes' noise. The
* drains are the outer stripes, as drawn.
XMcascode5a steer5 vbnc foot5a vss sky130_fd_pr__nfet_01v8 W=3.6 L=0.5 nf=8 ad=0.6525 as=0.522 pd=7.4 ps=5.92
XMcascode5b steer5 vbnc foot5b vss sky130_fd_pr__nfet_01v8 W=3.6 L=0.5 nf=8 ad=0.6525 as=0.522 pd=7.4 ps=5.92
XMcascode5c steer5 vbnc foot5c vss sky130_fd_pr__nfet_01v8 W=3.6 L=0.5 nf=8 ad=0.6525 as=0.522 pd=7.4 ps=5.92
XMcascode5d steer5 vbnc foot5d vss sky130_fd_pr__nfet_01v8 W=3.6 L=0.5 nf=8 ad=0.6525 as=0.522 pd=7.4 ps=5.92
XMcascode4a steer4 vbnc foot4a vss sky130_fd_pr__nfet_01v8 W=1.8 L=0.5 nf=4 ad=0.3915 as=0.261 pd=4.44 ps=2.96
XMcascode4b steer4 vbnc foot4b vss sky130_fd_pr__nfet_01v8 W=1.8 L=0.5 nf=4 ad=0.3915 as=0.261 pd=4.44 ps=2.96
XMcascode4c steer4 vbnc foot4c vss sky130_fd_pr__nfet_01v8 W=1.8 L=0.5 nf=4 ad=0.3915 as=0.261 pd=4.44 ps=2.96
XMcascode4d steer4 vbnc foot4d vss sky130_fd_pr__nfet_01v8 W=1.8 L=0.5 nf=4 ad=0.3915 as=0.261 pd=4.44 ps=2.96
XMcascode3a steer3 vbnc foot3a vss sky130_fd_pr__nfet_01v8 W=1.8 L=0.5 nf=4 ad=0.3915 as=0.261 pd=4.44 ps=2.96
XMcascode3b steer3 vbnc foot3b vss sky130_fd_pr__nfet_01v8 W=1.8 L=0.5 nf=4 ad=0.3915 as=0.261 pd=4.44 ps=2.96
XMcascode2a steer2 vbnc foot2a vss sky130_fd_pr__nfet_01v8 W=0.9 L=0.5 nf=2 ad=0.261 as=0.1305 pd=2.96 ps=1.48
XMcascode2b steer2 vbnc foot2b vss sky130_fd_pr__nfet_01v8 W=0.9 L=0.5 nf=2 ad=0.261 as=0.1305 pd=2.96 ps=1.48
XMcascode1 steer1 vbnc foot1 vss sky130_fd_pr__nfet_01v8 W=0.9 L=0.5 nf=2 ad=0.261 as=0.1305 pd=2.96 ps=1.48
XMcascode0 steer0 vbnc foot0 vss sky130_fd_pr__nfet_01v8 W=0.45 L=0.5 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48

* Steering pairs
* About 0.14 um per uA, with the gate at vdd, drops at most 25 mV at 0.65 V out,
* while the cascode keeps at least 0.25 V across it, 85 mV over saturation.
XMsteerp0 voutp trim0 steer0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteern0 voutn complement0 steer0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteerp1 voutp trim1 steer1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsteern1 voutn complement1 steer1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsteerp2 voutp trim2 steer2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsteern2 voutn complement2 steer2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsteerp3 voutp trim3 steer3 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsteern3 voutn complement3 steer3 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsteerp4 voutp trim4 steer4 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMsteern4 voutn complement4 steer4 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMsteerp5 voutp trim5 steer5 vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMsteern5 voutn complement5 steer5 vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* Bit inverters
* The bits are static, so L = 0.5 holds the leakage at ff, 85 C to a few pA
* per inverter, against 3 nA at L = 0.15.
XMinvn0 complement0 trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp0 complement0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvn1 complement1 trim1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp1 complement1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvn2 complement2 trim2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp2 complement2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvn3 complement3 trim3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp3 complement3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvn4 complement4 trim4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp4 complement4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvn5 complement5 trim5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp5 complement5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends trimdac
