MUSTH trimrange bench: held offset at codes 0, 32 and 63

.include ../circuits/musth.spice

.param code5=1 code4=0 code3=0 code2=0 code1=0 code0=0

* supplies and reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 20u

* inputs shorted to the common mode through their source resistors
Vcm common 0 0.6
Rinp common vinp 50
Rinn common vinn 50

* clock from 50 ohm, the third hold phase ends at 75 ns
Vclk clocksource 0 PULSE(0 {vdd} 1n 100p 100p 12.4n 25n)
Rclk clocksource clk 50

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

.tran 20p 75n

.control
save voutp voutn

* mid code
run
let difference = v(voutp) - v(voutn)
meas tran mid find difference at=75n
set mid = "$&mid"

* code 0
alterparam code5 = 0
reset
run
let difference = v(voutp) - v(voutn)
meas tran low find difference at=75n
set low = "$&low"

* code 63
alterparam code5 = 1
alterparam code4 = 1
alterparam code3 = 1
alterparam code2 = 1
alterparam code1 = 1
alterparam code0 = 1
reset
run
let difference = v(voutp) - v(voutn)
meas tran high find difference at=75n
set high = "$&high"

* Measures live in their own plots, so their values are carried in variables.
* The output falls as the code rises, so code 0 gives the upward range.
let up_mv = 1000 * ($low - $mid)
let down_mv = 1000 * ($mid - $high)
let range_mv = up_mv
if down_mv < range_mv
  let range_mv = down_mv
end
print up_mv down_mv range_mv
.endc

.end
