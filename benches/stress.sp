MUSTH stress bench: supply ramp, full-scale inputs of both signs, every node saved

.include macro.spice

* supply ramp from zero
Vdd vdd 0 PWL(0 0 5n {vdd})

* full scale, vinp at 0.8 V for ten cycles, then vinn
Vinp sourcep 0 PWL(0 0.8 253n 0.8 254n 0.4)
Vinn sourcen 0 PWL(0 0.4 253n 0.4 254n 0.8)
Rinp sourcep vinp 50
Rinn sourcen vinn 50

* clock from 50 ohm, falling edges at 13.5 ns + 25 ns k
Vclk clocksource 0 PULSE(0 {vdd} 1n 100p 100p 12.4n 25n)
Rclk clocksource clk 50

.tran 50p 326n

.control
save all
run
write stress.raw
.endc

.end
