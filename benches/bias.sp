MUSTH bias bench: reset level of the bias block in the macro after a supply ramp

.include macro.spice

* supply ramp from zero in 1 ns
Vdd vdd 0 PWL(0 0 1n {vdd})

* full-scale differential input from 50 ohm
Vinp sourcep 0 0.8
Vinn sourcen 0 0.4
Rinp sourcep vinp 50
Rinn sourcen vinn 50

* clock from 50 ohm, falling edges at 13.5 ns + 25 ns k
Vclk clocksource 0 PULSE(0 {vdd} 1n 100p 100p 12.4n 25n)
Rclk clocksource clk 50

.tran 50p 125n

.control
save xdut.vrst
run
* end of the fifth cycle, in hold
meas tran vrst_v find v(xdut.vrst) at=125n
print vrst_v
.endc

.end
