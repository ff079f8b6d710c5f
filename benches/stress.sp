MUSTH stress bench: supply ramp, full-scale inputs of both signs, every node saved

.include ../circuits/musth.spice

* supply ramp from zero and reference
Vdd vdd 0 PWL(0 0 5n {vdd})
Vss vss 0 0
Iref vdd iref 20u

* full scale, vinp at 0.8 V for ten cycles, then vinn
Vinp sourcep 0 PWL(0 0.8 253n 0.8 254n 0.4)
Vinn sourcen 0 PWL(0 0.4 253n 0.4 254n 0.8)
Rinp sourcep vinp 50
Rinn sourcen vinn 50

* clock from 50 ohm, falling edges at 13.5 ns + 25 ns k
Vclk clocksource 0 PULSE(0 {vdd} 1n 100p 100p 12.4n 25n)
Rclk clocksource clk 50

* mid code
Vtrim5 trim5 0 {vdd}
Vtrim4 trim4 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

Xdut vinp vinn voutp voutn clk trim5 trim4 trim3 trim2 trim1 trim0 iref vdd vss musth

* ADC sampling capacitors
XCadcp voutp vss sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XCadcn voutn vss sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8

.tran 50p 326n

.control
save all
run
write stress.raw
.endc

.end
