MUSTH noise bench: sampled track noise and hold noise from .noise, mid code

.include macro.spice

.param rgate=1e12 rplate=1e12 clockfirst=0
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

* charge variable of the hold capacitors, (C (VL - VR) - Cp VR) / (C + Cp) per side, differential
Echargeleft chargeleft 0 xdut.xcore.leftp xdut.xcore.leftn {cshare}
Echarge charge chargeleft xdut.xcore.rightn xdut.xcore.rightp 1
.param cshare=1

.control
save vinp vinn voutp voutn xdut.xcore.gatep xdut.xcore.gaten
save xdut.xcore.rightp xdut.xcore.rightn xdut.xcore.leftp xdut.xcore.leftn
save @m.xdut.xcore.xs1p.xs1.msky130_fd_pr__nfet_01v8[gds] @m.xdut.xcore.xs1n.xs1.msky130_fd_pr__nfet_01v8[gds]

* transient: track state at common mode, hold levels, and the gains at 0.1 V
tran 20p 150n
meas tran gate_p_tran find v(xdut.xcore.gatep) at=60n
meas tran gate_n_tran find v(xdut.xcore.gaten) at=60n
meas tran gds_tran find @m.xdut.xcore.xs1p.xs1.msky130_fd_pr__nfet_01v8[gds] at=60n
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
let resistance_tran = 1 / gds_tran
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
reset
op
let resistance_op = 1 / @m.xdut.xcore.xs1p.xs1.msky130_fd_pr__nfet_01v8[gds]
echo "gate_tran = $gatep" > noise_check.txt
let gate_op = v(xdut.xcore.gatep)
echo "gate_op = $&gate_op" >> noise_check.txt
echo "resistance_tran = $resistance_tran" >> noise_check.txt
echo "resistance_op = $&resistance_op" >> noise_check.txt
echo "charge_share = $cshare" >> noise_check.txt
echo "follower_gain = $follower_gain" >> noise_check.txt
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
