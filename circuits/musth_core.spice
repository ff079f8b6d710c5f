* Track-and-hold core: bootstrapped switches, hold capacitors, reset switches and followers

.include bootswitch.spice
.include follower.spice

.subckt musth_core vinp vinn voutp voutn trke trk hld vrst vbp vdd vss

* sampling switches
XS1p vinp leftp gatep trk hld vdd vss bootswitch
XS1n vinn leftn gaten trk hld vdd vss bootswitch

* hold capacitors
* 1.24 pF each, four 12.25 um units, which the layout interleaves about a common centre. The metal3
* bottom plate (c1) is on the driven left node and the capm top plate (c0) on the isolated right
* node, so the larger substrate parasitic is never on the sampled node.
XChp1 rightp leftp sky130_fd_pr__cap_mim_m3_1 W=12.25 L=12.25
XChp2 rightp leftp sky130_fd_pr__cap_mim_m3_1 W=12.25 L=12.25
XChp3 rightp leftp sky130_fd_pr__cap_mim_m3_1 W=12.25 L=12.25
XChp4 rightp leftp sky130_fd_pr__cap_mim_m3_1 W=12.25 L=12.25
XChn1 rightn leftn sky130_fd_pr__cap_mim_m3_1 W=12.25 L=12.25
XChn2 rightn leftn sky130_fd_pr__cap_mim_m3_1 W=12.25 L=12.25
XChn3 rightn leftn sky130_fd_pr__cap_mim_m3_1 W=12.25 L=12.25
XChn4 rightn leftn sky130_fd_pr__cap_mim_m3_1 W=12.25 L=12.25

* reset switches to vrst
* W = 26 gives 40 ohm at typical. Its source sits at vrst, so body effect costs about 0.1 V of
* overdrive, and W = 10 gave 104 ohm. Two drain fingers keep the right-plate junction near 4 fF.
XS2p rightp trke vrst vss sky130_fd_pr__nfet_01v8 W=26 L=0.15 nf=4 ad=3.77 as=5.66 pd=14.16 ps=21.24
XS2n rightn trke vrst vss sky130_fd_pr__nfet_01v8 W=26 L=0.15 nf=4 ad=3.77 as=5.66 pd=14.16 ps=21.24

* left-plate short in hold
* W = 60 for at most 25 ohm at 85 C. Its thermal noise reaches the outputs through the followers'
* band, and its size costs only common-mode charge.
XS3 leftp hld leftn vss sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

* followers
* The held voltage is inverted, so the p side drives voutn
Xfp rightp voutn vbp vdd vss follower
Xfn rightn voutp vbp vdd vss follower

.ends musth_core
