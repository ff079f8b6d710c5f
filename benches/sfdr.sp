MUSTH sfdr bench: 70.625 MHz at -1 dBFS, 64 coherent samples at 40 MS/s

.include macro.spice

* supply
Vdd vdd 0 {vdd}

* input, 0.3565 V differential peak from 50 ohm per side
Vinp sourcep 0 SIN(0.6 0.17825 70.625e6)
Vinn sourcen 0 SIN(0.6 -0.17825 70.625e6)
Rinp sourcep vinp 50
Rinn sourcen vinn 50

* clock from 50 ohm, falling edges at 13.5 ns + 25 ns k
Vclk clocksource 0 PULSE(0 {vdd} 1n 100p 100p 12.4n 25n)
Rclk clocksource clk 50

* KLU, faster on the extracted blocks
.options klu

* Output starts at the sixth read instant, so one linearized point falls at the end of each hold.
.tran 25n 1725n 150n 20p

.control
save voutp voutn vdd i(Vdd)
run
let drawn = -v(vdd) * i(Vdd)
meas tran supply_power avg drawn
let power_mw = 1000 * supply_power
print power_mw
linearize voutp voutn
let held = v(voutp) - v(voutn)
wrdata samples.txt held
.endc

.end
