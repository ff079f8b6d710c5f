Bias block, loaded currents, reset level under its switched load, settling from a supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/trimdac.spice
.include ../../circuits/bias.spice
.param vdd=1.8
.temp 27

* Supplies
* All supplies ramp from zero, in 5 ns and then in 1 ns and 1 us. The block has its own source, so
* i_bias_ua is its current alone.
.param ramp=5n
Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Vload load 0 PWL(0 0 {ramp} {vdd})
Vreference reference_supply 0 PWL(0 0 {ramp} {vdd})
Ireference reference_supply iref 20u

Xdut iref vbp vbn vbnc vrst vdd 0 bias

* Follower current sources, drains at 1.2 V
* The macro hangs both followers' sources and 20 fF of wire on vbp. We read the current of one.
* The drains and the DAC outputs rise with the supply. Held at their final level from the start,
* they pulled vbp down through the gate-drain capacitance and hid its slow start in the macro.
XMfollower follower_drain vbp load load sky130_fd_pr__pfet_01v8 W=430 L=0.5 nf=40 ad=62.35 as=65.47 pd=441.6 ps=463.7
Vfollower follower_drain 0 PWL(0 0 {ramp} 1.2)
XMfollower_other other_drain vbp load load sky130_fd_pr__pfet_01v8 W=430 L=0.5 nf=40 ad=62.35 as=65.47 pd=441.6 ps=463.7
Vfollower_other other_drain 0 PWL(0 0 {ramp} 1.2)
XCwire_vbp vbp 0 sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2

* Trim DAC at code 32, outputs held at 1.0 V
Rtrim5 load trim5 50
Rtrim4 0 trim4 50
Rtrim3 0 trim3 50
Rtrim2 0 trim2 50
Rtrim1 0 trim1 50
Rtrim0 0 trim0 50
Xdac voutp voutn trim5 trim4 trim3 trim2 trim1 trim0 vbn vbnc load 0 trimdac
Vp voutp 0 PWL(0 0 {ramp} 1.0)
Vn voutn 0 PWL(0 0 {ramp} 1.0)

* Switched load on vrst
* Two 1.2 pF right plates reconnect to vrst through S2 at the start of each track phase. In hold a
* second switch sets them to the held common mode, vrst plus the shift.
.param shift=0.1
Eheld held_base 0 vrst 0 1
Vshift held held_base {shift}
Vtrack track_source 0 PULSE(0 {vdd} 20n 100p 100p 11.4n 25n)
Rtrack track_source trke 50
Vhold hold_source 0 PULSE(0 {vdd} 32n 100p 100p 12.4n 25n)
Rhold hold_source hld 50
XCplate1 right1 0 sky130_fd_pr__cap_mim_m3_1 W=24.5 L=24.5
XCplate2 right2 0 sky130_fd_pr__cap_mim_m3_1 W=24.5 L=24.5
XS2a right1 trke vrst 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XS2b right2 trke vrst 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XSheld1 right1 hld held 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XSheld2 right2 hld held 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

.tran 20p 2520n 0 50p

.control
set num_threads=1
save vrst i(Vdd) i(Vreference) i(Vfollower) i(Vp) i(Vn)
foreach ramp 5e-9 1e-9 1e-6
foreach shift 0.1 -0.1
  alterparam ramp = $ramp
  alterparam shift = $shift
  reset
  run
  * Steady state over the last four cycles, from one track start to the next
  meas tran vrst_mean avg v(vrst) from=2420n to=2520n
  meas tran vrst_high max v(vrst) from=2420n to=2520n
  meas tran vrst_low min v(vrst) from=2420n to=2520n
  meas tran vrst_end find v(vrst) at=2506.3n
  meas tran follower_avg avg i(Vfollower) from=2420n to=2520n
  meas tran p_avg avg i(Vp) from=2420n to=2520n
  meas tran n_avg avg i(Vn) from=2420n to=2520n
  meas tran block_avg avg i(Vdd) from=2420n to=2520n
  meas tran reference_avg avg i(Vreference) from=2420n to=2520n
  * Recovery: time after S2 closes until vrst stays within 1 mV of its value at the sampling instant
  let deviation = abs(v(vrst) - vrst_end) - 1m
  meas tran deviation_max max deviation from=2495n to=2506.3n
  let recovered = 2495n
  if deviation_max > 0
    meas tran last_out when deviation=0 cross=last from=2495n to=2506.3n
    let recovered = last_out
  end
  * Start-up
  * At each sampling instant we compare vrst with its last value (0.5 mV) and the follower and
  * DAC currents with theirs (0.1%). Each output is settled from the instant after its last miss.
  * Times count from the end of the supply ramp.
  meas tran follower_end find i(Vfollower) at=2506.3n
  meas tran p_end find i(Vp) at=2506.3n
  meas tran n_end find i(Vn) at=2506.3n
  let dac_end = p_end + n_end
  let vrst_settled = 31.3n
  let follower_settled = 31.3n
  let dac_settled = 31.3n
  let settled = 31.3n
  let cycle = 0
  while cycle < 100
    let instant = 31.3n + cycle*25n
    meas tran sample find v(vrst) at=$&instant
    meas tran follower_sample find i(Vfollower) at=$&instant
    meas tran p_sample find i(Vp) at=$&instant
    meas tran n_sample find i(Vn) at=$&instant
    if abs(sample - vrst_end) > 0.5m
      let vrst_settled = instant + 25n
    end
    if abs(sample - vrst_end) > 1m
      let settled = instant + 25n
    end
    if abs(follower_sample/follower_end - 1) > 1m
      let follower_settled = instant + 25n
    end
    if abs((p_sample + n_sample)/dac_end - 1) > 1m
      let dac_settled = instant + 25n
    end
    let cycle = cycle + 1
  end
  let vrst_mean_v = vrst_mean
  let vrst_ripple_mv = 1000*(vrst_high - vrst_low)
  let vrst_sample_v = vrst_end
  let vrst_recover_ns = 1e9*(recovered - 2495n)
  let i_follower_ua = 1e6*follower_avg
  let i_dac_ua = -1e6*(p_avg + n_avg)
  let i_bias_ua = -1e6*(block_avg + reference_avg)
  let startup_ns = 1e9*settled
  let vrst_settle_ns = 1e9*(vrst_settled - $ramp)
  let vbp_settle_ns = 1e9*(follower_settled - $ramp)
  let vbn_settle_ns = 1e9*(dac_settled - $ramp)
  echo "supply ramp = $ramp s, held shift = $shift V"
  print vrst_mean_v vrst_ripple_mv vrst_sample_v vrst_recover_ns i_follower_ua i_dac_ua i_bias_ua startup_ns vrst_settle_ns vbp_settle_ns vbn_settle_ns
end
end
.endc

.end
