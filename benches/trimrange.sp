MUSTH trimrange bench: held offset at codes 0, 32 and 63

.include macro.spice

* supply
Vdd vdd 0 {vdd}

* inputs shorted to the common mode through their source resistors
Vcm common 0 0.6
Rinp common vinp 50
Rinn common vinn 50

* clock from 50 ohm, the second hold phase ends at 50 ns
Vclk clocksource 0 PULSE(0 {vdd} 1n 100p 100p 12.4n 25n)
Rclk clocksource clk 50

* KLU, faster on the extracted blocks
.options klu

.tran 50p 50n

.control
save voutp voutn

* mid code
run
let difference = v(voutp) - v(voutn)
meas tran mid find difference at=50n
set mid = "$&mid"

* code 0
alterparam code5 = 0
reset
run
let difference = v(voutp) - v(voutn)
meas tran low find difference at=50n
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
meas tran high find difference at=50n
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
