MUSTH trim DAC bench: differential output current at all 64 codes, biased by the bias block

.include ../circuits/bias.spice

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* bias from the reference current, as in the macro
Iref vdd iref 20u
Xbias iref vbp vbn vbnc vrst vdd vss bias

* outputs held at the followers' held common mode, 1.07 V at typical
Vp voutp 0 1.07
Vn voutn 0 1.07

* code decoder
* Vcode carries the code, and each bit goes out at 0 or vdd through 50 ohm.
Vcode code 0 0
Bbit5 drive5 0 V = {vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
Bbit4 drive4 0 V = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
Bbit3 drive3 0 V = {vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
Bbit2 drive2 0 V = {vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
Bbit1 drive1 0 V = {vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
Bbit0 drive0 0 V = {vdd}*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))
Rtrim5 drive5 trim5 50
Rtrim4 drive4 trim4 50
Rtrim3 drive3 trim3 50
Rtrim2 drive2 trim2 50
Rtrim1 drive1 trim1 50
Rtrim0 drive0 trim0 50

Xdut voutp voutn trim5 trim4 trim3 trim2 trim1 trim0 vbn vbnc vdd vss trimdac

.dc vcode 0 63 1

.control
save i(vp) i(vn)
run
* The current that voutp delivers less that of voutn falls as the code rises, as the output does.
let difference = i(vp) - i(vn)
let lsb_na = 1e9 * (difference[0] - difference[63]) / 63
print lsb_na
wrdata codes.txt difference
.endc

.end
