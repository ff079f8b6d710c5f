MUSTH stability bench: small current steps into the reset-level loop and the servo of the bias block

.include macro.spice

* The clock is held, low (hold) in the first run and high (track) in the second. Running, it
* reconnects the right plates to vrst every 25 ns and moves vrst by millivolts, which buries
* a step response of a fraction of a millivolt. Held, each loop sits in its steady state, and
* the two runs give vrst its two loads: 5 pF alone in hold, and both right plates through S2
* in track. In hold the operating point leaves the right plates near 0 V, which S2, off, keeps
* away from vrst.
.param clock=0

* supply
Vdd vdd 0 {vdd}

* inputs at the common mode
Vcm common 0 0.6
Rinp common vinp 50
Rinn common vinn 50

* clock from 50 ohm
Vclk clocksource 0 {vdd*clock}
Rclk clocksource clk 50

* Load step on vrst, 1 uA drawn from 100 ns to 200 ns
* 5% of the 20 uA in Mfollow and Mshunt.
Iload xdut.vrst 0 PWL(0 0 100n 0 100.2n 1u 200n 1u 200.2n 0)

* Step into the servo's output, 0.2 uA from 300 ns to 400 ns
* 5% of the 4 uA of the gate's source.
Igate 0 xdut.xbias.gate PWL(0 0 300n 0 300.2n 0.2u 400n 0.2u 400.2n 0)

* KLU, faster on the extracted blocks
.options klu

.tran 20p 500n 0 200p

.control
save xdut.vrst xdut.xbias.gate

foreach clock 0 1
  set state = hold
  if $clock = 1
    set state = track
  end
  alterparam clock = $clock
  reset
  run
  set full = $curplot
  meas tran vrst_v find v(xdut.vrst) at=99n
  meas tran gate_v find v(xdut.xbias.gate) at=99n
  echo "clock held in $state: vrst $&vrst_v V, gate $&gate_v V before the steps"

  * one record per edge, from the edge to the next
  let cut-tstart = 100n
  let cut-tstop = 200n
  cutout
  wrdata {$state}_vrst_on.txt v(xdut.vrst)
  setplot $full
  let cut-tstart = 200n
  let cut-tstop = 300n
  cutout
  wrdata {$state}_vrst_off.txt v(xdut.vrst)
  setplot $full
  let cut-tstart = 300n
  let cut-tstop = 400n
  cutout
  wrdata {$state}_gate_on.txt v(xdut.xbias.gate)
  setplot $full
  let cut-tstart = 400n
  let cut-tstop = 500n
  cutout
  wrdata {$state}_gate_off.txt v(xdut.xbias.gate)
  setplot $full
end
.endc

.end
