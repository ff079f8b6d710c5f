* MUSTH top cell: core, clock generator, trim DAC and bias

.include musth_core.spice
.include clkgen.spice
.include trimdac.spice
.include bias.spice

.subckt musth vinp vinn voutp voutn clk trim5 trim4 trim3 trim2 trim1 trim0 iref vdd vss

Xcore vinp vinn voutp voutn trke trk hld vrst vbp vdd vss musth_core
Xclock clk trke trk hld vdd vss clkgen
Xtrim voutp voutn trim5 trim4 trim3 trim2 trim1 trim0 vbn vbnc vdd vss trimdac
Xbias iref vbp vbn vbnc vrst vdd vss bias

* wire loads
* clock line from the pin to the generator, about 16 fF
XCwire_clk clk vss sky130_fd_pr__cap_mim_m3_1 W=2.8 L=2.8
* clock lines from the generator to the core, about 30 fF each
XCwire_trke trke vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
XCwire_trk trk vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
XCwire_hld hld vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
* bias lines, about 20 fF each
XCwire_vbp vbp vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2
XCwire_vrst vrst vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2
* DAC lines to the follower outputs and from the bias block, about 80 um of metal and 8 fF each
XCwire_voutp voutp vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCwire_voutn voutn vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCwire_vbn vbn vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCwire_vbnc vbnc vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2

.ends musth
