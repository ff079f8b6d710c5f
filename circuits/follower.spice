* PMOS source follower with its current source

.subckt follower in out vbp vdd vss

* follower device
* The lvt device is needed for headroom. A pfet_01v8 needs 1.3 V of source-gate voltage at ss, -40 C,
* which leaves its current source no room at 1.7 V. W L = 120 um2 keeps the offset sigma of the pair
* near 1.45 mV with the lvt mismatch coefficient. L = 0.5 keeps the gate-drain overlap on the
* isolated right plate small. Its own n-well is tied to the source, so there is no body effect.
XMf vss in out out sky130_fd_pr__pfet_01v8_lvt W=240 L=0.5 nf=24 ad=37.7 as=34.8 pd=267.5 ps=246.96

* current source
* 1 uA per um of width from vbp, so 430 uA. The trim DAC takes about 57 uA per side at mid code,
* which leaves about 373 uA in the follower. L = 0.5 keeps its saturation voltage near 0.12 V.
XMs out vbp vdd vdd sky130_fd_pr__pfet_01v8 W=430 L=0.5 nf=40 ad=62.35 as=65.47 pd=441.6 ps=463.7

* output capacitor
* 0.5 pF beside the 0.5 pF ADC load narrows the follower's noise band. The current source adds as
* much noise as the follower, and with 0.25 pF the hold noise alone was 176 uV at typical, 85 C.
XCout out vss sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8

.ends follower
