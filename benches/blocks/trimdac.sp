Trim DAC, sunk currents over code and output voltage
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/trimdac.spice
.param vdd=1.8

Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}

* Bias
* The resistor lifts vbnc above vbn so that the diode's drain sits near the
* sinks' drains, with the bias block's lift. Units of 0.9/3 um at 1.8 uA and
* cascodes of 0.45/0.5 um, as in the DAC.
Ireference bench vbnc 9u
XRbias vbnc vbn 0 sky130_fd_pr__res_high_po w=0.35 l=38
XMbias_cascode vbn vbnc bias_foot 0 sky130_fd_pr__nfet_01v8 W=2.25 L=0.5 nf=5 ad=0.3915 as=0.3915 pd=4.44 ps=4.44
XMbias_diode bias_foot vbn 0 0 sky130_fd_pr__nfet_01v8 W=4.5 L=3 nf=5 ad=0.783 as=0.783 pd=7.14 ps=7.14

* Outputs held by sources, with ammeters per side
Vhold hold 0 1.0
Vp voutp hold 0
Vn voutn hold 0

* Code decoder
* Vcode carries the code, each bit goes out at 0 or vdd through 50 ohm.
Vcode code 0 32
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

Xdac voutp voutn trim5 trim4 trim3 trim2 trim1 trim0 vbn vbnc vdd 0 trimdac

.control
set num_threads=1
save i(vp) i(vn) i(vdd) v(vdd) v(vbn) v(vbnc) v(bias_foot) v(xdac.foot5) v(xdac.steer5)

* All 64 codes at 1.0 V
dc vcode 0 63 1
set nominal = $curplot
let ip = -i(vp)
let in = -i(vn)
let difference = ip - in
let i_total_ua = 1e6*(ip[32] + in[32])
let i_lsb_ua = 1e6*(difference[63] - difference[0])/63
let steps = difference[1,63] - difference[0,62]
let dnl = 1e6*steps/i_lsb_ua - 1
let dnl_max_lsb = vecmax(abs(dnl))
let inl = 1e6*(difference - difference[0])/i_lsb_ua - vector(64)
let inl_max_lsb = vecmax(abs(inl))
let i_vdd_na = -1e9*i(vdd)[32]
let power_uw = v(vdd)[32]*(i_total_ua + 1e-3*i_vdd_na)
print i_total_ua i_lsb_ua dnl_max_lsb inl_max_lsb i_vdd_na power_uw
let bias_drain_v = v(bias_foot)[32]
let sink_drain_v = v(xdac.foot5)[32]
print bias_drain_v sink_drain_v

* All codes at both ends of the output range
* Each side's current against its value at 1.0 V, over every code that uses that side.
dc vcode 0 63 1 vhold 0.65 1.6 0.95
let ip = -i(vp)
let in = -i(vn)
let error_low = max(abs(ip[1,63]/{$nominal}.ip[1,63] - 1), abs(in[0,62]/{$nominal}.in[0,62] - 1))
let error_high = max(abs(ip[65,127]/{$nominal}.ip[1,63] - 1), abs(in[64,126]/{$nominal}.in[0,62] - 1))
let sink_error_max_pct = 100*max(vecmax(error_low), vecmax(error_high))
let i_off_na = 1e9*max(abs(ip[64]), abs(in[127]))
print sink_error_max_pct i_off_na

* Both outputs swept together at mid code
alter vcode dc = 32
dc vhold 0 1.6 0.005
let total = -i(vp) - i(vn)
meas dc total_reference find total at=1.0
let limit = 0.99*total_reference
meas dc headroom_min_v when total=$&limit cross=last
.endc
.end
