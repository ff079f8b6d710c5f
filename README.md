# MUSTH

MUSTH is a differential bootstrapped track-and-hold hard macro on SKY130 for the IF section of a 5 GHz Wi-Fi receiver. It under-samples a 70 MHz IF at 40 MS/s and hands a held differential voltage to an ADC with 0.5 pF of sampling capacitance per side. Two Abo-Gray bootstrapped NMOS switches sample onto 1.2 pF MIM hold capacitors by bottom-plate sampling, each capacitor feeds a PMOS source follower with its body tied to its source, and a 6-bit current DAC trims the output offset in production.

```
            50 ohm            left            right
 vinp ----/\/\--+--[S1p boot]--+--||Chp 1.2p||--+------> follower p ---> voutn
                |              |                |            |
                |          [S3 short]        [S2p]-- vrst    +-- trim DAC
                |              |                |            |
 vinn ----/\/\--+--[S1n boot]--+--||Chn 1.2p||--+------> follower n ---> voutp
                                                [S2n]-- vrst

 clk -----------> clkgen --> trke (S2), trk (S1 bootstraps), hld (S3)
 iref ----------> bias   --> vbp (follower sources), vbn, vbnc (DAC), vrst
 trim5..trim0 --> trimdac   (steers 113.4 uA between voutp and voutn)
```

In track (clk high) S1 drives the left plate of each hold capacitor with the input and S2 holds the right plate at vrst. At the falling clock edge S2 opens first, which fixes the charge on the right plates. S1 opens about 0.25 ns later, and S3 then shorts the left plates, so each right plate moves to vrst minus the held input. The held voltage is inverted, so the p-side follower drives voutn and the macro's gain is positive. The trim DAC sinks part of each follower's current, and a higher code lowers voutp minus voutn.

## Results

The table is the spec table (`build/signoff/musth/spec/table.md`) of the whole sign-off run that `.ci/run` made on 2026-12-25 in a clean clone of commit 7bc7870, at the five corners of the specification. It ended SIGNOFF PASS, and signoff/pending is empty. The core is drawn, and every bench simulates its extracted netlist (Magic, capacitance only) inside the macro, with the clock generator, trim DAC and bias block as schematics. The signoff command labels the rows of a configuration of kind models "met on the schematic" whatever its cells' views are. The two model rows and the 1024-sample row come from the model bench, whose error and noise model takes its parameters from block runs on the same netlists. [doc/datasheet.md](doc/datasheet.md) gives every row with its source and run, the pins, operating conditions, timing and the main curves.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held gain, +-0.4 V differential DC inputs, typical | at least 0.75, at most 1 | 0.89884 | V/V | tt | 0.89884 | 0.89884 | met on the schematic |
| Held gain, +-0.4 V differential DC inputs | at least 0.75, at most 1 | 0.9096 | V/V | ss_cold | 0.88714 | 0.9096 | met on the schematic |
| Clock cycles from supply ramp to a held output within 1 mV of settled | at most 4 | 4 | cycles | tt | 4 | 4 | met on the schematic |
| Each feedback loop of the bias block after a small step: the largest excursion past the settled value, in percent of the largest deviation on the other side (about 50 degrees of phase margin for a two-pole loop) | at most 20 | 10.23 | % | ff_cold | 3.81 | 10.23 | met on the schematic |
| SFDR, 70.625 MHz at -1 dBFS of 0.8 Vpp differential, 40 MS/s, 64 samples | at least 58 | 76.14 | dBc | ss_cold | 76.14 | 87.85 | met on the schematic |
| Track bandwidth from a 50 ohm source per side | at least 400 | 529.3 | MHz | ss_hot | 529.3 | 1159.4 | met on the schematic |
| Differential output offset after trim, code from 1.8 V and 27 C, worst over 1.7 to 1.9 V and -40 to 85 C | at most 1.5 | 0.673 | mV | tt sample 2 | 0.252 | 0.673 | met on the schematic |
| Trim range each way from mid code, differential output | at least 20 | 24.113 | mV | ss_cold | 24.113 | 32.299 | met on the schematic |
| Differential output noise in hold, estimate from .noise (sampled kT/C from track plus follower noise in hold), 85 C | at most 200 | 173.4 | uV | ff_cold temp=85 | 151.6 | 173.4 | met on the schematic |
| Largest gate-source, gate-drain, drain-source, and off-channel gate-body voltage of any 1.8 V device | at most 1.95 | 1.9457 | V | ff_cold | 1.7405 | 1.9457 | met on the schematic |
| Power at 40 MS/s with the SFDR input | at most 2.8 | 1.9147 | mW | tt | 1.9147 | 1.9147 | met on the schematic |
| Model SFDR minus transistor SFDR, magnitude, typical | at most 3 | 0.81 | dB | tt | 0.81 | 0.81 | met on the schematic |
| SFDR stretch | at least 66 | 76.14 | dBc | ss_cold | 76.14 | 87.85 | met on the schematic (stretch) |
| Share of the model's 200-sample trim population within 1.5 mV | at least 99 | 100 | % | tt | 100 | 100 | met on the schematic (stretch) |
| Follower current source, source-drain voltage above saturation, track and hold, full scale of both signs, codes 0, 32 and 63 | at least 100 | 138.07 | mV | ss_cold | 138.07 | 671.65 | met on the schematic |
| Lowest held right-plate voltage, full-scale input | at least 0.15 | 0.33177 | V | ss_cold | 0.33177 | 0.35252 | met on the schematic |
| Follower current-source margin as in source_margin, on ten mismatch samples at slow, cold and 1.7 V | at least 100 | 129.53 | mV | ss_cold sample 7 | 129.53 | 160.34 | met on the schematic |
| Lowest held right-plate voltage as in right_plate, on ten mismatch samples at slow, cold and 1.7 V | at least 0.15 | 0.32348 | V | ss_cold sample 10 | 0.32348 | 0.33834 | met on the schematic |
| Offset after trim on slow, typical and fast parts, each trimmed at 1.8 V and 27 C and held over 1.7 to 1.9 V and -40 to 85 C | at most 1.5 | 0.696 | mV | ff_hot sample 2 | 0.161 | 0.696 | met on the schematic |
| Largest device voltage as in the stress row, at 1.7 V and 1.9 V at every corner (the supply crossings) | at most 1.95 | 1.9459 | V | ss_cold vdd=1.9 | 1.7401 | 1.9459 | met on the schematic |
| Trim range each way from mid code on ten mismatch samples at slow, cold and 1.7 V | at least 20 | 23.475 | mV | ss_cold sample 2 | 23.475 | 24.743 | met on the schematic |
| Model SFDR, 1024 samples with the model's noise, 70.59 MHz at -1 dBFS, 40 MS/s, typical | at least 58 | 82.41 | dBc | tt | 82.41 | 82.41 | met on the schematic |

The drawn core alone passes `signoff run signoff/musth_core.toml` (SIGNOFF PASS in the same run): no DRC error, an LVS match, its planted fault caught, and a held gain of 0.887 to 0.910 on the extracted core at the five corners (row core_function). It is 391.3 um by 83.0 um, 32,477 um2 (musth_core.area_um2). doc/layout.md describes it.

![Core layout](doc/layout.png)

The plots below and those of the datasheet were made by `python3 doc/plots.py` from the same run, and the layout picture by `$PYTHON_EXE doc/layout_png.py` from its GDS: the held-output spectrum at typical, and the held gain of the bandwidth tones at three corners.

![Spectrum at typical](doc/spectrum_tt.png)

![Track bandwidth](doc/trackbw.png)

## Ports

| Pin | Direction | Level |
|---|---|---|
| vinp, vinn | in | common mode 0.60 V, 0.8 Vpp differential full scale, from 50 ohm per side |
| voutp, voutn | out | common mode about 1.0 V, into 0.5 pF each |
| clk | in | 0 / vdd, 40 MHz, high is track, the falling edge samples |
| trim5 .. trim0 | in | static 0 / vdd, trim5 the MSB, mid code 32 |
| iref | in | 20 uA into the macro |
| vdd, vss | supply | 1.7 to 1.9 V |

## Use

`make typ` runs the hold and sfdr benches at typical and prints their figures. `make check` runs the Python tests, draws the four blocks and then runs the whole sign-off on every configuration in signoff/ (musth.toml for the macro, and musth_core.toml, clkgen.toml, trimdac.toml and bias.toml for each drawn block alone). It is the command that CI (`.ci/run`) calls.

| Target | What it does |
|---|---|
| `make typ` | hold and sfdr benches at typical |
| `make layout` | draws the four blocks in Magic (the targets below) |
| `make core` | draws the core into build/musth_core.mag and build/musth_core.gds |
| `make clkgen`, `make trimdac`, `make bias` | draws that block into build/BLOCK/BLOCK.mag and build/BLOCK/BLOCK.gds |
| `make corners` | draws the blocks and runs the whole `signoff run` of the macro |
| `make trim CORNER=tt SAMPLES=0` | the trim procedure for one corner, nominal part (2 or more samples with mismatch), printing offset before, offset after and code |
| `make model CORNER=tt` | the model bench at one corner: block runs, the model's parameters, its SFDR (beside the transistors' at typical), the 1024-sample spectrum with noise and the 200-part trim population |
| `make test` | the pytest tests of the measurements and the model |
| `make check` | `make test`, `make layout`, then `signoff run` on each configuration |

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45, Magic, Netgen and KLayout, the sky130A PDK under `$PDK_ROOT` and Python 3.11 with numpy and pytest. The plots of doc/ also need matplotlib, which CI does not use. Only a run that ends in SIGNOFF PASS is signed off. Until then, every row not yet met stands in signoff/pending with its best figure, and `.ci/run` prints that list. The specification also names scipy, which no measurement here needs, so it is not installed. The block benches in benches/blocks are plain decks for ngspice, run from that folder (`ngspice -b bootswitch.sp`), whose .spiceinit selects the kit's binning mode as the sign-off does.

In the CI run (`.ci/run` in a clean clone with an empty HOME), `make check` (pytest, the core's drawing and the whole sign-off of both configurations) took 1281 s, 21 min 21 s, on 8 cores.

## Files

| Path | Contents |
|---|---|
| circuits/ | one hand-written subcircuit per block: bootswitch, follower, musth_core, clkgen, trimdac, bias, and the top cell musth |
| benches/ | the sign-off benches (hold, sfdr, trackbw, stress, noise, trimrange, stability, and core, clkgen, trimdac and bias for the drawn blocks alone), the macro with its reference, trim pins and ADC loads that they share (macro.spice), and block benches in benches/blocks |
| layout/ | the Magic scripts that draw the core, the clock generator, the trim DAC and the bias block from the kit's device generators, and draw.tcl, their shared drawing procedures |
| musth/ | measurements: spectrum, bandwidth, device stress and start-up, noise summary, loop overshoot, DAC nonlinearity, trim search and the trim bench, and the error and noise model with its bench |
| signoff/ | musth.toml for the macro, musth_core.toml, clkgen.toml, trimdac.toml and bias.toml for the drawn blocks, the locked limits and the pending list |
| tests/ | pytest tests, with their inputs in tests/cases, and the planted faults in tests/faults |
| doc/ | the datasheet with its results table's generator tables.py, design review table, design notes, the layout's description, the plots with their generators plots.py (which needs matplotlib) and layout_png.py, and cpu_time.py, which sums a run's CPU time by bench |
