MUSTH clock generator bench: non-overlap gaps of the clocks in the macro

.include macro.spice

* supply
Vdd vdd 0 {vdd}
Vhalf half 0 {vdd/2}

* inputs at mid scale from 50 ohm
Vinp sourcep 0 0.6
Vinn sourcen 0 0.6
Rinp sourcep vinp 50
Rinn sourcen vinn 50

* clock from 50 ohm, falling edges at 13.5 ns + 25 ns k
Vclk clocksource 0 PULSE(0 {vdd} 1n 100p 100p 12.4n 25n)
Rclk clocksource clk 50

.tran 5p 53n 0 10p

.control
save xdut.trke xdut.trk xdut.hld half
run

* second falling clock edge near 38.5 ns
meas tran trke_fall when v(xdut.trke)=v(half) fall=1 td=36n
meas tran trk_fall when v(xdut.trk)=v(half) fall=1 td=36n
meas tran hld_rise when v(xdut.hld)=v(half) rise=1 td=36n

* rising clock edge near 51 ns
meas tran hld_fall when v(xdut.hld)=v(half) fall=1 td=49n
meas tran trk_rise when v(xdut.trk)=v(half) rise=1 td=49n

let trke_lead_ns = (trk_fall - trke_fall)*1e9
let hold_gap_ns = (hld_rise - trk_fall)*1e9
let track_gap_ns = (trk_rise - hld_fall)*1e9
let gap_min_ns = min(min(trke_lead_ns, hold_gap_ns), track_gap_ns)
print trke_lead_ns hold_gap_ns track_gap_ns gap_min_ns
.endc

.end
