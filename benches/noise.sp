MUSTH noise bench: sampled track noise and hold noise from .noise, mid code

.include macro.spice

.param rgate=1e12 rplate=1e12 clockfirst=0 itest=0
.param gatep=2.4 gaten=2.4 rightp=0.5 rightn=0.5 leftp=0.6

* supply
Vdd vdd 0 {vdd}

* inputs at the common mode for three cycles, then 0.1 V differential
Vinp sourcep 0 PWL(0 0.6 77n 0.6 78n 0.65) AC 0.5
Vinn sourcen 0 PWL(0 0.6 77n 0.6 78n 0.55) AC -0.5
Rinp sourcep vinp 50
Rinn sourcen vinn 50

* clock from 50 ohm, falling edges at 13.5 ns + 25 ns k
* clockfirst = 1 holds it high at the operating point, which is track.
Vclk clocksource 0 PULSE({vdd*clockfirst} {vdd*(1-clockfirst)} 1n 100p 100p 12.4n 25n)
Rclk clocksource clk 50

* operating-point forcing
* .ic does not reach .noise, and the boosted gates and the held plates have no DC path. Each is
* set by a source through 1 kH, which opens above a few kHz. The gates are set only in track and the
* plates only in hold, and neither in the transient.
Vforcegp forcegp 0 {gatep}
Rforcegp forcegp forcegp1 {rgate}
Lforcegp forcegp1 xdut.xcore.gatep 1k
Vforcegn forcegn 0 {gaten}
Rforcegn forcegn forcegn1 {rgate}
Lforcegn forcegn1 xdut.xcore.gaten 1k
Vforcerp forcerp 0 {rightp}
Rforcerp forcerp forcerp1 {rplate}
Lforcerp forcerp1 xdut.xcore.rightp 1k
Vforcern forcern 0 {rightn}
Rforcern forcern forcern1 {rplate}
Lforcern forcern1 xdut.xcore.rightn 1k
Vforcelp forcelp 0 {leftp}
Rforcelp forcelp forcelp1 {rplate}
Lforcelp forcelp1 xdut.xcore.leftp 1k

* switch resistance probes
* 100 uA into the p left plate and out of the n left plate, for 7 ns of the third track phase and
* in an operating point of its own, returns through S1 alone, so the drop from each left plate to
* its input is R(S1) times the current. A forced node that is not the gate leaves the operating
* point's R(S1) far off. vrst still recovers from the reset through the track phase, and its
* common-mode current through both switches read one side 2% high and the other 2% low, so the
* check takes the mean of the two switches from the difference of the two drops, over the
* current that the probe delivers.
.param iprobe=100u
Itestp 0 xdut.xcore.leftp DC {itest} PWL(0 0 55n 0 55.1n {iprobe} 62n {iprobe} 62.1n 0)
Itestn xdut.xcore.leftn 0 DC {itest} PWL(0 0 55n 0 55.1n {iprobe} 62n {iprobe} 62.1n 0)

* charge variable of the hold capacitors, (C (VL - VR) - Cp VR) / (C + Cp) per side, differential
Echargeleft chargeleft 0 xdut.xcore.leftp xdut.xcore.leftn {cshare}
Echarge charge chargeleft xdut.xcore.rightn xdut.xcore.rightp 1
.param cshare=1

.control
save vinp vinn voutp voutn xdut.xcore.gatep xdut.xcore.gaten
save xdut.xcore.rightp xdut.xcore.rightn xdut.xcore.leftp xdut.xcore.leftn @itestp[current]

* transient: track state at common mode, hold levels, and the gains at 0.1 V
tran 50p 150n
meas tran gate_p_tran find v(xdut.xcore.gatep) at=61.5n
meas tran gate_n_tran find v(xdut.xcore.gaten) at=61.5n
let drop_p = v(xdut.xcore.leftp) - v(vinp)
let drop_n = v(xdut.xcore.leftn) - v(vinn)
meas tran drop_p_off find drop_p at=54.5n
meas tran drop_p_on find drop_p at=61.5n
meas tran drop_n_off find drop_n at=54.5n
meas tran drop_n_on find drop_n at=61.5n
meas tran probe_tran find @itestp[current] at=61.5n
let resistance_tran = ((drop_p_on - drop_p_off) - (drop_n_on - drop_n_off)) / (2 * probe_tran)
meas tran right_p0 find v(xdut.xcore.rightp) at=75n
meas tran right_n0 find v(xdut.xcore.rightn) at=75n
meas tran left_0 find v(xdut.xcore.leftp) at=75n
meas tran right_p1 find v(xdut.xcore.rightp) at=150n
meas tran right_n1 find v(xdut.xcore.rightn) at=150n
let out = v(voutp) - v(voutn)
meas tran out_0 find out at=75n
meas tran out_1 find out at=150n
let cshare = abs((right_p1 - right_n1) - (right_p0 - right_n0)) / 0.1
let follower_gain = abs((out_1 - out_0) / ((right_p1 - right_n1) - (right_p0 - right_n0)))
set gatep = "$&gate_p_tran"
set gaten = "$&gate_n_tran"
set rightp = "$&right_p0"
set rightn = "$&right_n0"
set leftp = "$&left_0"
set cshare = "$&cshare"
set follower_gain = "$&follower_gain"
set resistance_tran = "$&resistance_tran"

* track state
alterparam rgate = 1
alterparam clockfirst = 1
alterparam gatep = $gatep
alterparam gaten = $gaten
alterparam cshare = $cshare
alterparam itest = $&probe_tran
reset
op
let gate_p_op = v(xdut.xcore.gatep)
let gate_n_op = v(xdut.xcore.gaten)
let resistance_op = ((v(xdut.xcore.leftp) - v(vinp)) - (v(xdut.xcore.leftn) - v(vinn))) / (2 * @itestp[current])
echo "gate_p_tran = $gatep" > noise_check.txt
echo "gate_p_op = $&gate_p_op" >> noise_check.txt
echo "gate_n_tran = $gaten" >> noise_check.txt
echo "gate_n_op = $&gate_n_op" >> noise_check.txt
echo "resistance_tran = $resistance_tran" >> noise_check.txt
echo "resistance_op = $&resistance_op" >> noise_check.txt
echo "charge_share = $cshare" >> noise_check.txt
echo "follower_gain = $follower_gain" >> noise_check.txt
alterparam itest = 0
reset
noise v(charge) Vinp dec 20 100k 100g 1
setplot noise2
print all > noise_track.txt

* hold state
alterparam rgate = 1e12
alterparam rplate = 1
alterparam clockfirst = 0
alterparam rightp = $rightp
alterparam rightn = $rightn
alterparam leftp = $leftp
reset
noise v(voutp, voutn) Vinp dec 20 100k 100g 1
setplot noise4
print all > noise_hold.txt
.endc

.end
