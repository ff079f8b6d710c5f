Clock generator clkgen into the core, timing, edges and supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/musth_core.spice
.include ../../circuits/clkgen.spice

.param vdd=1.8
.temp 27

* supplies
* The clock generator has its own source, so that its current is measured alone.
Vdd vdd 0 {vdd}
Vclock vdd_clock 0 {vdd}
Vhalf half 0 {vdd/2}

* clock, 40 MHz from 50 ohm, 100 ps edges, high is track
Vclk clk_source 0 PULSE(0 {vdd} 1n 100p 100p 12.4n 25n)
Rclk clk_source clk 50

Xdut clk trke trk hld vdd_clock 0 clkgen

* core
Vinp inp_source 0 0.6
Rinp inp_source vinp 50
Vinn inn_source 0 0.6
Rinn inn_source vinn 50
Vrst vrst 0 0.45
Xcore vinp vinn voutp voutn trke trk hld vrst vbp vdd 0 musth_core

* follower bias
* 10 uA into a W = 10 diode sets 430 uA in each follower's current source.
XMbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Ibias vbp 0 10u

* ADC sampling capacitors
XCadcp voutp 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XCadcn voutn 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8

* clock lines
* The top cell puts about 30 fF of wire on each line from the generator to the core.
XCwire_trke trke 0 sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
XCwire_trk trk 0 sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
XCwire_hld hld 0 sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9

.control
set num_threads=1
save clk trke trk hld half i(Vclock) xcore.gatep xcore.gaten
tran 5p 101.5n 0 5p

* third falling clock edge near 63.5 ns
meas tran clk_fall when v(clk)=v(half) fall=1 td=60n
meas tran trke_fall when v(trke)=v(half) fall=1 td=60n
meas tran trk_fall when v(trk)=v(half) fall=1 td=60n
meas tran hld_rise when v(hld)=v(half) rise=1 td=60n

* rising clock edge near 76 ns
meas tran clk_rise when v(clk)=v(half) rise=1 td=70n
meas tran hld_fall when v(hld)=v(half) fall=1 td=70n
meas tran trke_rise when v(trke)=v(half) rise=1 td=70n
meas tran trk_rise when v(trk)=v(half) rise=1 td=70n

* S1 gates at the supply's half point
* The bootstrap's own inverter delays the gate behind trk. The gate must be low before hld rises.
meas tran gate_p_fall when v(xcore.gatep)=v(half) fall=1 td=60n
meas tran gate_n_fall when v(xcore.gaten)=v(half) fall=1 td=60n

* edges, 10 to 90 percent
let low = 0.1*2*v(half)[0]
let high = 0.9*2*v(half)[0]
meas tran trke_tf trig v(trke) val=$&high fall=1 td=60n targ v(trke) val=$&low fall=1 td=60n
meas tran trke_tr trig v(trke) val=$&low rise=1 td=70n targ v(trke) val=$&high rise=1 td=70n
meas tran trk_tf trig v(trk) val=$&high fall=1 td=60n targ v(trk) val=$&low fall=1 td=60n
meas tran trk_tr trig v(trk) val=$&low rise=1 td=70n targ v(trk) val=$&high rise=1 td=70n
meas tran hld_tr trig v(hld) val=$&low rise=1 td=60n targ v(hld) val=$&high rise=1 td=60n
meas tran hld_tf trig v(hld) val=$&high fall=1 td=70n targ v(hld) val=$&low fall=1 td=70n

* supply current over the third and fourth periods
meas tran clock_current avg i(Vclock) from=51n to=101n

let trke_delay_ns = (trke_fall - clk_fall)*1e9
let trke_lead_ns = (trk_fall - trke_fall)*1e9
let hold_gap_ns = (hld_rise - trk_fall)*1e9
let gate_margin_ns = (hld_rise - max(gate_p_fall, gate_n_fall))*1e9
let hld_delay_ns = (hld_fall - clk_rise)*1e9
let track_gap_trke_ns = (trke_rise - hld_fall)*1e9
let track_gap_trk_ns = (trk_rise - hld_fall)*1e9
let trke_fall_ps = trke_tf*1e12
let trke_rise_ps = trke_tr*1e12
let trk_fall_ps = trk_tf*1e12
let trk_rise_ps = trk_tr*1e12
let hld_rise_ps = hld_tr*1e12
let hld_fall_ps = hld_tf*1e12
let edge_max_ps = max(max(max(trke_tf, trke_tr), max(trk_tf, trk_tr)), max(hld_tr, hld_tf))*1e12
let clock_current_ua = -clock_current*1e6
let clock_power_uw = -clock_current*2*v(half)[0]*1e6
echo "trke_delay_ns = $&trke_delay_ns"
echo "trke_lead_ns = $&trke_lead_ns"
echo "hold_gap_ns = $&hold_gap_ns"
echo "gate_margin_ns = $&gate_margin_ns"
echo "hld_delay_ns = $&hld_delay_ns"
echo "track_gap_trke_ns = $&track_gap_trke_ns"
echo "track_gap_trk_ns = $&track_gap_trk_ns"
echo "trke_fall_ps = $&trke_fall_ps"
echo "trke_rise_ps = $&trke_rise_ps"
echo "trk_fall_ps = $&trk_fall_ps"
echo "trk_rise_ps = $&trk_rise_ps"
echo "hld_rise_ps = $&hld_rise_ps"
echo "hld_fall_ps = $&hld_fall_ps"
echo "edge_max_ps = $&edge_max_ps"
echo "clock_current_ua = $&clock_current_ua"
echo "clock_power_uw = $&clock_power_uw"
.endc

.end
