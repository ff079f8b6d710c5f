MUSTH hold bench: held gain, right plates and current-source margin at full scale

.include macro.spice

* supply
Vdd vdd 0 {vdd}

* full-scale differential input, positive for two cycles and then negative
Vinp sourcep 0 PWL(0 0.8 52n 0.8 53n 0.4)
Vinn sourcen 0 PWL(0 0.4 52n 0.4 53n 0.8)
Rinp sourcep vinp 50
Rinn sourcen vinn 50

* current-source replicas
* A flat extracted core renumbers its devices, so each follower's current source is copied here at
* the same gate, source and drain voltages, and the copy's saturation voltage is read. The copies
* hang on controlled sources and load nothing in the macro. They carry their own mismatch draw.
Esupply replica_supply 0 vdd 0 1
Egate replica_gate 0 xdut.vbp 0 1
Edrainp replica_drainp 0 voutn 0 1
Edrainn replica_drainn 0 voutp 0 1
XMreplicap replica_drainp replica_gate replica_supply replica_supply sky130_fd_pr__pfet_01v8 W=430 L=0.5 nf=40 ad=62.35 as=65.47 pd=441.6 ps=463.7
XMreplican replica_drainn replica_gate replica_supply replica_supply sky130_fd_pr__pfet_01v8 W=430 L=0.5 nf=40 ad=62.35 as=65.47 pd=441.6 ps=463.7

* clock from 50 ohm, falling edges at 13.5 ns + 25 ns k
Vclk clocksource 0 PULSE(0 {vdd} 1n 100p 100p 12.4n 25n)
Rclk clocksource clk 50

* KLU, faster on the extracted blocks
.options klu

.tran 50p 101n

.control
save voutp voutn vdd xdut.xcore.rightp xdut.xcore.rightn
save @m.xmreplicap.msky130_fd_pr__pfet_01v8[vdsat] @m.xmreplican.msky130_fd_pr__pfet_01v8[vdsat]

* mid code
run
meas tran outp_pos find v(voutp) at=50n
meas tran outn_pos find v(voutn) at=50n
meas tran outp_neg find v(voutp) at=100n
meas tran outn_neg find v(voutn) at=100n
let gain = ((outp_pos - outn_pos) - (outp_neg - outn_neg)) / 0.8
let right_min_v = 10
foreach node rightp rightn
  foreach t 50n 100n
    meas tran plate find v(xdut.xcore.$node) at=$t
    if plate < right_min_v
      let right_min_v = plate
    end
  end
end
print gain right_min_v

* source margin in track and hold, both signs
let margin = 10
let marginp = v(vdd) - v(voutn) - abs(@m.xmreplicap.msky130_fd_pr__pfet_01v8[vdsat])
let marginn = v(vdd) - v(voutp) - abs(@m.xmreplican.msky130_fd_pr__pfet_01v8[vdsat])
foreach side p n
  foreach t 38.4n 50n 88.4n 100n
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
let marginp = v(vdd) - v(voutn) - abs(@m.xmreplicap.msky130_fd_pr__pfet_01v8[vdsat])
let marginn = v(vdd) - v(voutp) - abs(@m.xmreplican.msky130_fd_pr__pfet_01v8[vdsat])
foreach side p n
  foreach t 38.4n 50n 88.4n 100n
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
let marginp = v(vdd) - v(voutn) - abs(@m.xmreplicap.msky130_fd_pr__pfet_01v8[vdsat])
let marginn = v(vdd) - v(voutp) - abs(@m.xmreplican.msky130_fd_pr__pfet_01v8[vdsat])
foreach side p n
  foreach t 38.4n 50n 88.4n 100n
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
