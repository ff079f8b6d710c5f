MUSTH hold bench: held gain, right plates and current-source margin at full scale

.include macro.spice

* supply
Vdd vdd 0 {vdd}

* full-scale differential input, positive for three cycles and then negative
Vinp sourcep 0 PWL(0 0.8 77n 0.8 78n 0.4)
Vinn sourcen 0 PWL(0 0.4 77n 0.4 78n 0.8)
Rinp sourcep vinp 50
Rinn sourcen vinn 50

* clock from 50 ohm, falling edges at 13.5 ns + 25 ns k
Vclk clocksource 0 PULSE(0 {vdd} 1n 100p 100p 12.4n 25n)
Rclk clocksource clk 50

.tran 20p 151n

.control
save voutp voutn vdd xdut.xcore.rightp xdut.xcore.rightn
save @m.xdut.xcore.xfp.xms.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xfn.xms.msky130_fd_pr__pfet_01v8[vdsat]

* mid code
run
meas tran outp_pos find v(voutp) at=75n
meas tran outn_pos find v(voutn) at=75n
meas tran outp_neg find v(voutp) at=150n
meas tran outn_neg find v(voutn) at=150n
let gain = ((outp_pos - outn_pos) - (outp_neg - outn_neg)) / 0.8
let right_min_v = 10
foreach node rightp rightn
  foreach t 75n 150n
    meas tran plate find v(xdut.xcore.$node) at=$t
    if plate < right_min_v
      let right_min_v = plate
    end
  end
end
print gain right_min_v

* source margin in track and hold, both signs
let margin = 10
let marginp = v(vdd) - v(voutn) - abs(@m.xdut.xcore.xfp.xms.msky130_fd_pr__pfet_01v8[vdsat])
let marginn = v(vdd) - v(voutp) - abs(@m.xdut.xcore.xfn.xms.msky130_fd_pr__pfet_01v8[vdsat])
foreach side p n
  foreach t 63.4n 75n 138.4n 150n
    meas tran point find margin$side at=$t
    if point < margin
      let margin = point
    end
  end
end
let source_margin_mv = 1000 * margin
print source_margin_mv

* code 0
alterparam code5 = 0
reset
run
let margin = 10
let marginp = v(vdd) - v(voutn) - abs(@m.xdut.xcore.xfp.xms.msky130_fd_pr__pfet_01v8[vdsat])
let marginn = v(vdd) - v(voutp) - abs(@m.xdut.xcore.xfn.xms.msky130_fd_pr__pfet_01v8[vdsat])
foreach side p n
  foreach t 63.4n 75n 138.4n 150n
    meas tran point find margin$side at=$t
    if point < margin
      let margin = point
    end
  end
end
let source_margin_mv = 1000 * margin
print source_margin_mv

* code 63
alterparam code5 = 1
alterparam code4 = 1
alterparam code3 = 1
alterparam code2 = 1
alterparam code1 = 1
alterparam code0 = 1
reset
run
let margin = 10
let marginp = v(vdd) - v(voutn) - abs(@m.xdut.xcore.xfp.xms.msky130_fd_pr__pfet_01v8[vdsat])
let marginn = v(vdd) - v(voutp) - abs(@m.xdut.xcore.xfn.xms.msky130_fd_pr__pfet_01v8[vdsat])
foreach side p n
  foreach t 63.4n 75n 138.4n 150n
    meas tran point find margin$side at=$t
    if point < margin
      let margin = point
    end
  end
end
let source_margin_mv = 1000 * margin
print source_margin_mv
.endc

.end
