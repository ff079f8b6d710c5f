# MUSTH datasheet

MUSTH is a differential bootstrapped track-and-hold hard macro on SKY130 for the IF section of a 5 GHz Wi-Fi receiver. It under-samples a 70 MHz IF at 40 MS/s and hands a held differential voltage to an ADC with 0.5 pF of sampling capacitance per side. Two Abo-Gray bootstrapped NMOS switches sample the input onto 1.2 pF MIM hold capacitors by bottom-plate sampling. Each capacitor drives a PMOS source follower whose body is tied to its source, and a 6-bit current DAC trims the output offset in production. The macro has one supply and no logic, and the trim bits are pins.

```
            50 ohm            left            right
 vinp ----/\/\--+--[S1p boot]--+--||Chp 1.2p||--+------> follower p ---> voutn --||-- 0.5 pF ADC
                |              |                |            |
                |          [S3 short]        [S2p]-- vrst    +-- trim DAC
                |              |                |            |
 vinn ----/\/\--+--[S1n boot]--+--||Chn 1.2p||--+------> follower n ---> voutp --||-- 0.5 pF ADC
                                                [S2n]-- vrst

 clk -----------> clkgen --> trke (S2), trk (S1 bootstraps), hld (S3)
 iref ----------> bias   --> vbp (follower sources), vbn, vbnc (DAC), vrst
 trim5..trim0 --> trimdac   (steers 113.4 uA between voutp and voutn)
```

In track (clk high) S1 drives the left plate of each hold capacitor with the input, and S2 holds the right plate at the reset level vrst. At the falling clock edge S2 opens first and fixes the charge on the right plates. S1 opens about 0.35 ns later, and S3 then shorts the two left plates, so each right plate moves to vrst minus the held input. The held voltage is inverted, so the p-side follower drives voutn and the gain from input to output is positive, about 0.9. The trim DAC sinks part of each follower's current, and a higher code lowers voutp minus voutn.

## Pins

| Pin | Direction | Level |
|---|---|---|
| vinp, vinn | in | common mode 0.60 V, 0.8 Vpp differential full scale, from 50 ohm per side |
| voutp, voutn | out | common mode about 1.07 V at typical, higher at the slow, cold corners and lower at the fast, hot ones, into 0.5 pF each |
| clk | in | 0 / vdd, 40 MHz, edges no faster than 100 ps, high is track, the falling edge samples |
| trim5 .. trim0 | in | static 0 / vdd, binary code, trim5 the MSB |
| iref | in | 20 uA into the macro |
| vdd, vss | supply | 1.7 to 1.9 V |

The pins appear in this order on the subcircuit musth in circuits/musth.spice: vinp, vinn, voutp, voutn, clk, trim5 to trim0, iref, vdd, vss.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply vdd | 1.7 to 1.9 V, 1.8 V typical |
| Temperature | -40 to 85 C |
| Reference current iref | 20 uA |
| Clock | 40 MHz, 50 % duty, 0 to vdd, edges no faster than a 100 ps ramp from 0 to vdd, with no overshoot past the rails (the benches drive it through 50 ohm) |
| Input common mode | 0.60 V |
| Input full scale | 0.8 Vpp differential (each side 0.4 to 0.8 V) |
| Source impedance | 50 ohm per side |
| Output load | 0.5 pF per side |
| Trim code | 6 bits, static, set by the trim procedure below (mid code 32) |

## Timing

The clock sets the phase directly. While clk is high the macro tracks, and the falling edge samples. The clock generator turns the one clock into three lines: trke for S2, trk for the bootstraps of S1 and hld for S3. The right plates float from the fall of trke, so that is the sampling instant, and the fall of trk and the rise of hld follow it with non-overlap gaps.

Faster clock edges, such as those of a kit clkbuf_8, fail the device-voltage limit at the fast corners.

| Event | Time | Source |
|---|---|---|
| trke falls, S2 opens (sampling instant) | 0.62 to 1.11 ns after clk falls, 0.81 ns at typical | clkgen bench of the run below, `clkgen/spec/clkgen` |
| trk falls, S1 opens | 0.27 to 0.49 ns after trke, 0.35 ns at typical | the same runs |
| hld rises, S3 closes | 0.40 to 0.74 ns after trk, 0.52 ns at typical | the same runs |
| output valid | 11.5 ns after clk falls | every bench |
| clk rises, hld falls, then trk and trke rise | hld 0.31 to 0.60 ns after clk rises, trk 0.48 to 0.87 ns after hld | the same runs |

The drawn clock generator is slower than the plan of the architecture, whose gaps were 0.2 to 0.6 ns. Its wiring adds 4 to 20 fF to every node, and the MIM loads that keep its nodes within the device-voltage limit could not shrink to make up for it (design notes, clock generator). At ss the gaps are 0.70 to 0.87 ns, and hld rises 2.3 ns after clk falls, which leaves the followers 9.2 ns of the hold phase to settle.

Output valid is 11.5 ns after the falling clock edge. That is the instant at which every bench reads the held output (the end of the hold phase, 1 ns before the rising edge), and the figures below hold there. We check the output at no earlier time, so the ADC should take its sample at 11.5 ns, before the next rising edge starts the track phase.

## Trim

The offset is trimmed once per part, at 1.8 V and 27 C with the clock running. The procedure shorts both inputs to the common mode through their 50 ohm source resistors and reads voutp minus voutn at the end of the hold phase. It first reads the offset at mid code, which is the offset before trim. It then searches the six bits from the MSB down, and keeps each bit whose trial code still leaves a positive offset, since a higher code lowers the output. A search on the sign alone can stop one LSB short of the zero crossing, so the search ends with the neighbour check. The offsets at the found code and the next code up are compared, and the smaller one is kept.

The code is then held, unchanged, over 1.7 to 1.9 V and -40 to 85 C. The offset after trim is the largest magnitude over those nine conditions. The trim moves the output by the DAC current over the follower's gm, and gm moves with temperature, so a large untrimmed offset stays less well trimmed at the ends of the range.

For example, sample 4 at typical (run `musth/spec/trim/tt_sample_4` of the run below) had +3.837 mV before trim. The search read codes 32, 48, 40, 36, 38 and 37. The sign search ended at 36 (+0.183 mV), the neighbour check kept 36 against 37 (-0.722 mV), and the worst held offset was 0.903 mV, at 1.9 V and -40 C. `make trim CORNER=tt SAMPLES=0` runs the procedure on the nominal part (musth/trim.py holds the search, musth/trim_bench.py the bench), and prints the offset before trim, the offset after trim and the code.

## Results

Every row of the specification and each row that the project adds is in the table, with its limit, the worst figure over its corners and mismatch samples, the corner where it occurs and its run folder under build/signoff/. The benches of signoff/musth.toml simulate the extracted netlists (Magic, capacitance only) of all four drawn blocks, the core, the clock generator, the trim DAC and the bias block, with each set of parallel fingers merged into one instance (`make netlists`), under the schematic top cell, which carries the estimated wire loads between them. Their rows are marked "extracted blocks". The rows of signoff/musth_core.toml, clkgen.toml, trimdac.toml and bias.toml simulate one extracted block alone and are marked "extracted", and a row whose figure comes from the model bench is marked "model". The status is the one that signoff prints.

The figures below are from the whole sign-off run of every configuration that `.ci/run` made on 2026-12-26 in a clean clone of commit 63b791b, which ended SIGNOFF PASS on each. The table is made by `python3 doc/tables.py`, which reads the spec folders of the five configurations under build/signoff/ and rewrites it, and it is regenerated from each new run.

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | nominal |
| ss_cold | slow | 1.7 V | -40 C | high |
| ss_hot | slow | 1.7 V | 85 C | high |
| ff_cold | fast | 1.9 V | -40 C | low |
| ff_hot | fast | 1.9 V | 85 C | low |

A row with `temp=85` or `vdd=1.9` in its corner sets that value over the corner's own, and "sample N" is mismatch sample N at that corner.

<!-- results: generated by doc/tables.py from the run's spec folders, edits here are lost -->

| Row | Limit | Worst | Unit | Corner | Source | Run | Status |
|---|---|---|---|---|---|---|---|
| Held gain, +-0.4 V differential DC inputs, typical | at least 0.75, at most 1 | 0.89885 | V/V | tt | extracted blocks | `musth/spec/hold/tt` | met |
| Held gain, +-0.4 V differential DC inputs | at least 0.75, at most 1 | 0.90952 | V/V | ss_cold | extracted blocks | `musth/spec/hold/ss_cold` | met |
| Clock cycles from supply ramp to a held output within 1 mV of settled | at most 4 | 4 | cycles | tt | extracted blocks | `musth/spec/stress/tt` | met |
| Each feedback loop of the bias block after a small step: the largest excursion past the settled value, in percent of the largest deviation on the other side (about 50 degrees of phase margin for a two-pole loop) | at most 20 | 12.83 | % | ff_cold | extracted blocks | `musth/spec/stability/ff_cold` | met |
| SFDR, 70.625 MHz at -1 dBFS of 0.8 Vpp differential, 40 MS/s, 64 samples | at least 58 | 75.49 | dBc | ss_cold | extracted blocks | `musth/spec/sfdr/ss_cold` | met |
| Track bandwidth from a 50 ohm source per side | at least 400 | 525.3 | MHz | ss_hot | extracted blocks | `musth/spec/trackbw/ss_hot` | met |
| Differential output offset after trim, code from 1.8 V and 27 C, worst over 1.7 to 1.9 V and -40 to 85 C | at most 1.5 | 0.903 | mV | tt sample 4 | extracted blocks | `musth/spec/trim/tt_sample_4` | met |
| Trim range each way from mid code, differential output | at least 20 | 24.467 | mV | ss_cold | extracted blocks | `musth/spec/trimrange/ss_cold` | met |
| Differential output noise in hold, estimate from .noise (sampled kT/C from track plus follower noise in hold), 85 C | at most 200 | 169.9 | uV | ff_cold temp=85 | extracted blocks | `musth/spec/noise/ff_cold_temp_85` | met |
| Largest gate-source, gate-drain, drain-source, and off-channel gate-body voltage of any 1.8 V device | at most 1.95 | 1.944 | V | ff_cold | extracted blocks | `musth/spec/stress/ff_cold` | met |
| Power at 40 MS/s with the SFDR input | at most 2.8 | 1.9587 | mW | tt | extracted blocks | `musth/spec/sfdr/tt` | met |
| Model SFDR minus transistor SFDR, magnitude, typical | at most 3 | 0.13 | dB | tt | model | `musth/spec/model/tt` | met |
| SFDR stretch | at least 66 | 75.49 | dBc | ss_cold | extracted blocks | `musth/spec/sfdr/ss_cold` | met (stretch) |
| Share of the model's 200-sample trim population within 1.5 mV | at least 99 | 100 | % | tt | model | `musth/spec/model/tt` | met (stretch) |
| Follower current source, source-drain voltage above saturation, track and hold, full scale of both signs, codes 0, 32 and 63 | at least 100 | 133.5 | mV | ss_cold | extracted blocks | `musth/spec/hold/ss_cold` | met |
| Lowest held right-plate voltage, full-scale input | at least 0.15 | 0.33435 | V | ff_cold | extracted blocks | `musth/spec/hold/ff_cold` | met |
| Follower current-source margin as in source_margin, on ten mismatch samples at slow, cold and 1.7 V | at least 100 | 118.41 | mV | ss_cold sample 4 | extracted blocks | `musth/spec/hold/ss_cold_sample_4` | met |
| Lowest held right-plate voltage as in right_plate, on ten mismatch samples at slow, cold and 1.7 V | at least 0.15 | 0.32461 | V | ss_cold sample 10 | extracted blocks | `musth/spec/hold/ss_cold_sample_10` | met |
| Offset after trim on slow, typical and fast parts, each trimmed at 1.8 V and 27 C and held over 1.7 to 1.9 V and -40 to 85 C | at most 1.5 | 0.997 | mV | ss_cold sample 4 | extracted blocks | `musth/spec/trim/ss_cold_sample_4` | met |
| Largest device voltage as in the stress row, at 1.9 V on the typical and slow corners (the supply crossings) | at most 1.95 | 1.9474 | V | ss_cold vdd=1.9 | extracted blocks | `musth/spec/stress/ss_cold_vdd_1.9` | met |
| Largest device voltage as in the stress row, at 1.7 V on the typical and fast corners (the supply crossings) | at most 1.95 | 1.7448 | V | ff_cold vdd=1.7 | extracted blocks | `musth/spec/stress/ff_cold_vdd_1.7` | met |
| Largest device voltage as in the stress row, over one steady clock cycle at a time step of 2.5 ps | at most 1.95 | 1.9466 | V | ff_cold | extracted blocks | `musth/spec/stress_resolved/ff_cold` | met |
| Largest device voltage as in stress_resolved, at 1.9 V on the typical and slow corners | at most 1.95 | 1.9493 | V | ss_cold vdd=1.9 | extracted blocks | `musth/spec/stress_resolved/ss_cold_vdd_1.9` | met |
| Largest device voltage as in stress_resolved, at 1.7 V on the typical and fast corners | at most 1.95 | 1.7483 | V | ff_cold vdd=1.7 | extracted blocks | `musth/spec/stress_resolved/ff_cold_vdd_1.7` | met |
| Trim range each way from mid code on ten mismatch samples at slow, cold and 1.7 V | at least 20 | 23.65 | mV | ss_cold sample 6 | extracted blocks | `musth/spec/trimrange/ss_cold_sample_6` | met |
| Model SFDR, 1024 samples with the model's noise, 70.59 MHz at -1 dBFS, 40 MS/s, typical | at least 58 | 82.47 | dBc | tt | model | `musth/spec/model/tt` | met |
| Held gain of the extracted core alone, +-0.4 V differential DC inputs, clocks with real edges, loaded as in the macro | at least 0.75, at most 1 | 0.90955 | V/V | ss_cold | extracted | `musth_core/spec/core/ss_cold` | met |
| Smallest non-overlap interval of the extracted clock generator alone (trke falling to trk falling, trk falling to hld rising, hld falling to trk rising), each output loaded as in the macro, from a clock with real edges | at least 0.1 | 0.26556 | ns | ff_cold | extracted | `clkgen/spec/clkgen/ff_cold` | met |
| Largest differential nonlinearity, as a magnitude, of the extracted trim DAC's differential output current over its 64 codes, with its bias from a mirror as in the macro and its outputs held at the followers' output level | at most 0.5 | 0.0005 | LSB | ss_hot | extracted | `trimdac/spec/trimdac/ss_hot` | met |
| Reset level vrst of the extracted bias block alone, from iref of 20 uA after a supply ramp, loaded as in the macro | at least 0.4, at most 0.5 | 0.43564 | V | ff_cold | extracted | `bias/spec/bias/ff_cold` | met |

<!-- end of results -->

The device voltage is judged by two benches. The stress bench ramps the supply up from zero with full-scale inputs of both signs and counts the start-up cycles too, at ngspice's 50 ps step. The stress_resolved bench holds the supply steady and judges one clock cycle at a step of 2.5 ps or less, since the kicks at the clock edges last only a few picoseconds and fall between the stress bench's points.

The noise row is an estimate from two .noise runs, since ngspice has no periodic noise analysis. The plot below splits it by block at its worst corner. The track part is the sampled noise of S1, S2 and the 50 ohm sources through the follower, and the hold part is the noise of the followers, their current sources, the trim DAC and S3. `python3 doc/plots.py` makes it from the same run, and assigns each device of the extracted core to its block by its model and the labelled nets it touches.

![Noise by block](noise_blocks.png)

## Curves

The plots of this datasheet are made by `python3 doc/plots.py` from the spec folder of the run above, and the layout picture by `$PYTHON_EXE doc/layout_png.py` from that run's GDS.

The held-output spectrum at typical is the sfdr bench's run on the extracted blocks, 64 coherent samples of a 70.625 MHz tone at -1 dBFS. Its largest spur is the third harmonic, which folds to 11.875 MHz.

![Spectrum at typical](spectrum_tt.png)

The track bandwidth comes from held samples of coherent tones from 50 ohm per side, at the fastest corner, at typical and at the slowest.

![Track gain against frequency](trackbw.png)

## Model

The error and noise model (musth/model.py) gives the figures that are too long for transistor runs, a 1024-sample spectrum with noise and a trim population of 200 parts. The model bench takes its parameters from block runs on the same netlists as the other benches, so the extracted blocks: R(S1) against the input level with the track error it makes on the hold capacitor, the pedestal and the follower's static transfer, the offset against trim code with the DAC's simulated steps, the untrimmed spread of 20 mismatch samples, the sampled kT/C noise and the hold noise. At typical, where its spectral rows are judged, it fits the spectra and runs the sfdr bench's deck beside its block runs, and row model_sfdr holds the model's SFDR within 3 dB of the transistors' under the same conditions. At the other corners it gives the trim population alone, from its operating points. doc/design_notes.md gives the comparison, also at -20 dBFS, and the parameters.

SFDR against input level below is the model's at typical, with its noise and without. Without noise the third harmonic sets the SFDR down to about -15 dBFS and falls 2 dB for each dB of level. Below that a second harmonic of the held transfer, about 103 dB under the carrier at -1 dBFS, takes over and falls 1 dB for each dB. With noise a noise bin is the largest spur at every level of the sweep.

![SFDR against input level](sfdr_levels.png)

The offset before and after trim below shows the model's population at typical beside the transistor trim samples of the offset_trimmed row.

![Offset before and after trim](trim_offsets.png)

## Area

![Core layout](layout.png)

The four blocks are drawn and each is signed off alone, but the top-level wiring that joins them is not drawn yet, so the macro's outline and area are not known. doc/layout.md describes each block.

| Block | Width by height (um) | Area (um2) | Figure |
|---|---|---|---|
| core (both bootstrapped switches, the hold capacitors, S2, S3, both followers with their current sources and output capacitors) | 391.3 by 83.0 | 32,477 | musth_core.area_um2 |
| clock generator | 92.95 by 50.7 | 4,713 | clkgen.area_um2 |
| trim DAC | 244.2 by 27.9 | 6,811 | trimdac.area_um2 |
| bias block | 254.2 by 70.0 | 17,793 | bias.area_um2 |
| all four | | 61,794 | |

The areas are from the same run.
