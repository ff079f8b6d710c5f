MUSTH trackbw bench: held samples of coherent tones up to 1.6 GHz against a 3.75 MHz reference

.include macro.spice

* supply
Vdd vdd 0 {vdd}

* tones of 10 mV differential each, in series with the common mode, aliased to bins 1 to 15 of 32
Vcmp p0 0 0.6
Vtone1p p1 p0 SIN(0 0.005 3.75e+06)
Vtone2p p2 p1 SIN(0 0.005 9.875e+07)
Vtone3p p3 p2 SIN(0 0.005 1.9875e+08)
Vtone4p p4 p3 SIN(0 0.005 3.975e+08)
Vtone5p p5 p4 SIN(0 0.005 5.95e+08)
Vtone6p p6 p5 SIN(0 0.005 7.9375e+08)
Vtone7p p7 p6 SIN(0 0.005 9.925e+08)
Vtone8p p8 p7 SIN(0 0.005 1.19125e+09)
Vtone9p p9 p8 SIN(0 0.005 1.59e+09)
Vcmn n0 0 0.6
Vtone1n n1 n0 SIN(0 -0.005 3.75e+06)
Vtone2n n2 n1 SIN(0 -0.005 9.875e+07)
Vtone3n n3 n2 SIN(0 -0.005 1.9875e+08)
Vtone4n n4 n3 SIN(0 -0.005 3.975e+08)
Vtone5n n5 n4 SIN(0 -0.005 5.95e+08)
Vtone6n n6 n5 SIN(0 -0.005 7.9375e+08)
Vtone7n n7 n6 SIN(0 -0.005 9.925e+08)
Vtone8n n8 n7 SIN(0 -0.005 1.19125e+09)
Vtone9n n9 n8 SIN(0 -0.005 1.59e+09)
Rinp p9 vinp 50
Rinn n9 vinn 50

* clock from 50 ohm, falling edges at 13.5 ns + 25 ns k
Vclk clocksource 0 PULSE(0 {vdd} 1n 100p 100p 12.4n 25n)
Rclk clocksource clk 50

* KLU, faster on the extracted blocks
.options klu

* 32 read instants from the sixth, one linearized point at the end of each hold
.tran 25n 925n 150n 30p

.control
save voutp voutn
run
linearize voutp voutn
let held = v(voutp) - v(voutn)
wrdata samples.txt held
.endc

.end
