* Six-bit binary trim DAC, current steered between voutp and voutn

.subckt trimdac voutp voutn trim5 trim4 trim3 trim2 trim1 trim0 vbn vbnc vdd vss

* Sinks at vbn
* Units of 0.9/3 um, so each bit is a whole number of 1.8 uA units and the full
* scale is 113.4 uA. That gives an LSB of 0.93 mV differential at typical and at
* least 23.9 mV of range each way, the least at ss, -40 C. With 1.6 uA units the
* range there was 20.6 mV, under the 22 mV that leaves 10% for follower gm.
* The long narrow unit runs near 0.22 V of saturation voltage, so its gm per uA
* is half that of the 1.8/1 um unit, and so is its thermal noise in hold.
* The kit scales its corner shift of threshold with total width, so at ss and
* ff the LSB and MSB move by a few percent against each other (about 0.15 LSB
* of DNL).
XMsink0 foot0 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.9 L=3 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMsink1 foot1 vbn vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=3 nf=2 ad=0.261 as=0.522 pd=2.38 ps=4.76
XMsink2 foot2 vbn vss vss sky130_fd_pr__nfet_01v8 W=3.6 L=3 nf=4 ad=0.522 as=0.783 pd=4.76 ps=7.14
XMsink3 foot3 vbn vss vss sky130_fd_pr__nfet_01v8 W=7.2 L=3 nf=8 ad=1.044 as=1.305 pd=9.52 ps=11.9
XMsink4 foot4 vbn vss vss sky130_fd_pr__nfet_01v8 W=14.4 L=3 nf=16 ad=2.088 as=2.349 pd=19.04 ps=21.42
XMsink5 foot5 vbn vss vss sky130_fd_pr__nfet_01v8 W=28.8 L=3 nf=32 ad=4.176 as=4.437 pd=38.08 ps=40.46

* Cascodes at vbnc, same current density as the bias cascode, so each
* sink drain sits at the bias diode's drain voltage. Above a few hundred MHz the
* sink drain's capacitance passes the cascode's channel noise to the output, and
* a quarter of the sink's width keeps both that capacitance and the cascode's gm
* small.
XMcascode0 steer0 vbnc foot0 vss sky130_fd_pr__nfet_01v8 W=0.45 L=0.5 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMcascode1 steer1 vbnc foot1 vss sky130_fd_pr__nfet_01v8 W=0.9 L=0.5 nf=2 ad=0.1305 as=0.261 pd=1.48 ps=2.96
XMcascode2 steer2 vbnc foot2 vss sky130_fd_pr__nfet_01v8 W=1.8 L=0.5 nf=4 ad=0.261 as=0.3915 pd=2.96 ps=4.44
XMcascode3 steer3 vbnc foot3 vss sky130_fd_pr__nfet_01v8 W=3.6 L=0.5 nf=8 ad=0.522 as=0.6525 pd=5.92 ps=7.4
XMcascode4 steer4 vbnc foot4 vss sky130_fd_pr__nfet_01v8 W=7.2 L=0.5 nf=16 ad=1.044 as=1.1745 pd=11.84 ps=13.32
XMcascode5 steer5 vbnc foot5 vss sky130_fd_pr__nfet_01v8 W=14.4 L=0.5 nf=32 ad=2.088 as=2.2185 pd=23.68 ps=25.16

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
