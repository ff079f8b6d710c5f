MUSTH core bench: held gain of the core, driven by the clock generator and bias block as in the macro

.include macro.spice

* supply
Vdd vdd 0 {vdd}

* full-scale differential input from 50 ohm, positive for three cycles and then negative
Vinp sourcep 0 PWL(0 0.8 77n 0.8 78n 0.4)
Vinn sourcen 0 PWL(0 0.4 77n 0.4 78n 0.8)
Rinp sourcep vinp 50
Rinn sourcen vinn 50

* clock from 50 ohm, falling edges at 13.5 ns + 25 ns k
Vclk clocksource 0 PULSE(0 {vdd} 1n 100p 100p 12.4n 25n)
Rclk clocksource clk 50

* KLU, faster on the extracted blocks
.options klu

.tran 50p 151n

.control
save voutp voutn
run
meas tran outp_pos find v(voutp) at=75n
meas tran outn_pos find v(voutn) at=75n
meas tran outp_neg find v(voutp) at=150n
meas tran outn_neg find v(voutn) at=150n
let gain = ((outp_pos - outn_pos) - (outp_neg - outn_neg)) / 0.8
print gain
.endc

.end
