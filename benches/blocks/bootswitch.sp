Bootstrapped switch: on-resistance against input and start-up from zero charge
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/bootswitch.spice
.temp 27

* supply ramp from zero
Vdd vdd 0 PWL(0 0 5n 1.8)

* clock from 50 ohm, 100 ps edges, high is track
Vclk clksrc 0 PULSE(0 1.8 12.5n 100p 100p 12.4n 25n)
Rclk clksrc trk 50

* hld from 50 ohm, high in hold with 0.3 to 0.45 ns gaps to trk
Vhld hldsrc 0 PULSE(1.8 0 12.2n 100p 100p 13.25n 25n)
Rhld hldsrc hld 50

* input 0.40 V
Vsrc0 src0 0 0.400
Rsrc0 src0 in0 50
Xsw0 in0 out0 gate0 trk hld vdd 0 bootswitch
Vout0 out0 0 0.395
* input 0.45 V
Vsrc1 src1 0 0.450
Rsrc1 src1 in1 50
Xsw1 in1 out1 gate1 trk hld vdd 0 bootswitch
Vout1 out1 0 0.445
* input 0.50 V
Vsrc2 src2 0 0.500
Rsrc2 src2 in2 50
Xsw2 in2 out2 gate2 trk hld vdd 0 bootswitch
Vout2 out2 0 0.495
* input 0.55 V
Vsrc3 src3 0 0.550
Rsrc3 src3 in3 50
Xsw3 in3 out3 gate3 trk hld vdd 0 bootswitch
Vout3 out3 0 0.545
* input 0.60 V
Vsrc4 src4 0 0.600
Rsrc4 src4 in4 50
Xsw4 in4 out4 gate4 trk hld vdd 0 bootswitch
Vout4 out4 0 0.595
* input 0.65 V
Vsrc5 src5 0 0.650
Rsrc5 src5 in5 50
Xsw5 in5 out5 gate5 trk hld vdd 0 bootswitch
Vout5 out5 0 0.645
* input 0.70 V
Vsrc6 src6 0 0.700
Rsrc6 src6 in6 50
Xsw6 in6 out6 gate6 trk hld vdd 0 bootswitch
Vout6 out6 0 0.695
* input 0.75 V
Vsrc7 src7 0 0.750
Rsrc7 src7 in7 50
Xsw7 in7 out7 gate7 trk hld vdd 0 bootswitch
Vout7 out7 0 0.745
* input 0.80 V
Vsrc8 src8 0 0.800
Rsrc8 src8 in8 50
Xsw8 in8 out8 gate8 trk hld vdd 0 bootswitch
Vout8 out8 0 0.795

.control
set num_threads=1
save v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(in8) v(gate4) i(vout0) i(vout1) i(vout2) i(vout3) i(vout4) i(vout5) i(vout6) i(vout7) i(vout8)
tran 10p 200n 0 10p uic

* resistance at the end of the last track phase
let ron = vector(9)
let k = 0
while k < 9
  let vin = v(in$&k)
  let iout = i(vout$&k)
  meas tran vnow find vin at=199n
  meas tran inow find iout at=199n
  let ron[k] = (vnow - (0.395 + 0.05 * k)) / inow
  let k = k + 1
end
let ron_mid = ron[4]
let ron_even = ron[0] + ron[8] - 2 * ron[4]
let ron_span = vecmax(ron) - vecmin(ron)
echo "ron_ohm: $&ron"
echo "ron_mid_ohm = $&ron_mid"
echo "ron_even_ohm = $&ron_even"
echo "ron_span_ohm = $&ron_span"

* gate boost at the end of each track phase from zero charge
let boost = vector(8)
let k = 0
while k < 8
  let tend = 24.4e-9 + 25e-9 * k
  meas tran gnow find v(gate4) at=$&tend
  let boost[k] = gnow - 0.6
  let k = k + 1
end
echo "boost_v: $&boost"
let boost_final = boost[7]
let startup = 8
let k = 6
while k >= 0
  if abs(boost[k] - boost[7]) > 0.01 * boost[7]
    break
  end
  let startup = k + 1
  let k = k - 1
end
echo "boost_v = $&boost_final"
echo "startup_cycles = $&startup"
.endc
.end
