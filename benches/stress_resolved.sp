MUSTH stress bench resolved in time: one steady clock cycle at a 2.5 ps step

.include macro.spice

* steady supply
Vdd vdd 0 {vdd}

* full scale, vinp high
* The two sides are mirror images, so one sign puts the high and the low input on a switch each.
Vinp sourcep 0 0.8
Vinn sourcen 0 0.4
Rinp sourcep vinp 50
Rinn sourcen vinn 50

* clock from 50 ohm, falling edges at 1 ns + 25 ns k
* The run starts in track, and the first hold phase pumps the bootstrap up from the operating
* point. The cycle judged runs from the rising edge at 13.5 ns.
Vclk clocksource 0 PULSE({vdd} 0 1n 100p 100p 12.4n 25n)
Rclk clocksource clk 50

* KLU, faster on the extracted blocks
.options klu

.tran 2.5p 38n 13n 2.5p

.control
save all
run
write stress.raw
.endc

.end
