* Whole macro with its reference current, trim pins and ADC loads, for the sign-off benches

.include ../circuits/musth.spice

* mid code unless a bench alters it
.param code5=1 code4=0 code3=0 code2=0 code1=0 code0=0

Vss vss 0 0
Iref vdd iref 20u

* trim pins
Vtrim5 trim5 0 {vdd*code5}
Vtrim4 trim4 0 {vdd*code4}
Vtrim3 trim3 0 {vdd*code3}
Vtrim2 trim2 0 {vdd*code2}
Vtrim1 trim1 0 {vdd*code1}
Vtrim0 trim0 0 {vdd*code0}

Xdut vinp vinn voutp voutn clk trim5 trim4 trim3 trim2 trim1 trim0 iref vdd vss musth

* ADC sampling capacitors
XCadcp voutp vss sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XCadcn voutn vss sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
