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

In track (clk high) S1 drives the left plate of each hold capacitor with the input and S2 holds the right plate at vrst. At the falling clock edge S2 opens first, which fixes the charge on the right plates. S1 opens about 0.35 ns later, and S3 then shorts the left plates, so each right plate moves to vrst minus the held input. The held voltage is inverted, so the p-side follower drives voutn and the macro's gain is positive. The trim DAC sinks part of each follower's current, and a higher code lowers voutp minus voutn.

## Results

The table is the spec table (`build/signoff/musth/spec/table.md`) of the whole sign-off run that `.ci/run` made on 2026-12-26 in a clean clone of commit 63b791b, at the five corners of the specification. It ended SIGNOFF PASS, and signoff/pending lists the whole macro, whose top-level layout is not built yet, and the two-channel macro musth2, whose locked limits are in signoff/ but which is not built yet. The four blocks (the core, the clock generator, the trim DAC and the bias block) are drawn, and every bench simulates their extracted netlists (Magic, capacitance only), with each set of parallel fingers merged into one instance, under the schematic top cell, which carries the estimated wire loads between them. The two model rows and the 1024-sample row come from the model bench, whose error and noise model takes its parameters from block runs on the same netlists. [doc/datasheet.md](doc/datasheet.md) gives every row with its source and run, the pins, operating conditions, timing and the main curves.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held gain, +-0.4 V differential DC inputs, typical | at least 0.75, at most 1 | 0.89885 | V/V | tt | 0.89885 | 0.89885 | met |
| Held gain, +-0.4 V differential DC inputs | at least 0.75, at most 1 | 0.90952 | V/V | ss_cold | 0.88707 | 0.90952 | met |
| Clock cycles from supply ramp to a held output within 1 mV of settled | at most 4 | 4 | cycles | tt | 4 | 4 | met |
| Each feedback loop of the bias block after a small step: the largest excursion past the settled value, in percent of the largest deviation on the other side (about 50 degrees of phase margin for a two-pole loop) | at most 20 | 12.83 | % | ff_cold | 6.79 | 12.83 | met |
| SFDR, 70.625 MHz at -1 dBFS of 0.8 Vpp differential, 40 MS/s, 64 samples | at least 58 | 75.49 | dBc | ss_cold | 75.49 | 91.98 | met |
| Track bandwidth from a 50 ohm source per side | at least 400 | 525.3 | MHz | ss_hot | 525.3 | 1150.9 | met |
| Differential output offset after trim, code from 1.8 V and 27 C, worst over 1.7 to 1.9 V and -40 to 85 C | at most 1.5 | 0.903 | mV | tt sample 4 | 0.083 | 0.903 | met |
| Trim range each way from mid code, differential output | at least 20 | 24.467 | mV | ss_cold | 24.467 | 32.523 | met |
| Differential output noise in hold, estimate from .noise (sampled kT/C from track plus follower noise in hold), 85 C | at most 200 | 169.9 | uV | ff_cold temp=85 | 150.7 | 169.9 | met |
| Largest gate-source, gate-drain, drain-source, and off-channel gate-body voltage of any 1.8 V device | at most 1.95 | 1.944 | V | ff_cold | 1.7422 | 1.944 | met |
| Power at 40 MS/s with the SFDR input | at most 2.8 | 1.9587 | mW | tt | 1.9587 | 1.9587 | met |
| Model SFDR minus transistor SFDR, magnitude, typical | at most 3 | 0.13 | dB | tt | 0.13 | 0.13 | met |
| SFDR stretch | at least 66 | 75.49 | dBc | ss_cold | 75.49 | 91.98 | met (stretch) |
| Share of the model's 200-sample trim population within 1.5 mV | at least 99 | 100 | % | tt | 100 | 100 | met (stretch) |
| Follower current source, source-drain voltage above saturation, track and hold, full scale of both signs, codes 0, 32 and 63 | at least 100 | 133.5 | mV | ss_cold | 133.5 | 678.51 | met |
| Lowest held right-plate voltage, full-scale input | at least 0.15 | 0.33435 | V | ff_cold | 0.33435 | 0.3486 | met |
| Follower current-source margin as in source_margin, on ten mismatch samples at slow, cold and 1.7 V | at least 100 | 118.41 | mV | ss_cold sample 4 | 118.41 | 155.1 | met |
| Lowest held right-plate voltage as in right_plate, on ten mismatch samples at slow, cold and 1.7 V | at least 0.15 | 0.32461 | V | ss_cold sample 10 | 0.32461 | 0.34976 | met |
| Offset after trim on slow, typical and fast parts, each trimmed at 1.8 V and 27 C and held over 1.7 to 1.9 V and -40 to 85 C | at most 1.5 | 0.997 | mV | ss_cold sample 4 | 0.083 | 0.997 | met |
| Largest device voltage as in the stress row, at 1.9 V on the typical and slow corners (the supply crossings) | at most 1.95 | 1.9474 | V | ss_cold vdd=1.9 | 1.9413 | 1.9474 | met |
| Largest device voltage as in the stress row, at 1.7 V on the typical and fast corners (the supply crossings) | at most 1.95 | 1.7448 | V | ff_cold vdd=1.7 | 1.7382 | 1.7448 | met |
| Largest device voltage as in the stress row, over one steady clock cycle at a time step of 2.5 ps | at most 1.95 | 1.9466 | V | ff_cold | 1.7463 | 1.9466 | met |
| Largest device voltage as in stress_resolved, at 1.9 V on the typical and slow corners | at most 1.95 | 1.9493 | V | ss_cold vdd=1.9 | 1.9458 | 1.9493 | met |
| Largest device voltage as in stress_resolved, at 1.7 V on the typical and fast corners | at most 1.95 | 1.7483 | V | ff_cold vdd=1.7 | 1.7429 | 1.7483 | met |
| Trim range each way from mid code on ten mismatch samples at slow, cold and 1.7 V | at least 20 | 23.65 | mV | ss_cold sample 6 | 23.65 | 25.602 | met |
| Model SFDR, 1024 samples with the model's noise, 70.59 MHz at -1 dBFS, 40 MS/s, typical | at least 58 | 82.47 | dBc | tt | 82.47 | 82.47 | met |

Each drawn block also passes its own configuration in the same run, which ends SIGNOFF PASS for each: no DRC error, an LVS match, its row met on the extracted block alone at the five corners, and its planted fault caught where it has one. doc/layout.md describes the blocks.

| Block | Configuration | Row | Figure over the five corners | Size (um) | Area (um2) |
|---|---|---|---|---|---|
| core | signoff/musth_core.toml | held gain, 0.75 to 1 | 0.887 to 0.910 | 391.3 by 83.0 | 32,477 |
| clock generator | signoff/clkgen.toml | smallest non-overlap gap, at least 0.1 ns | 0.266 ns at ff_cold | 92.95 by 50.7 | 4,713 |
| trim DAC | signoff/trimdac.toml | largest DNL, at most 0.5 LSB | 0.0005 LSB at ss_hot | 244.2 by 27.9 | 6,811 |
| bias block | signoff/bias.toml | vrst, 0.40 to 0.50 V | 0.436 V at ff_cold, 0.464 V at ss_hot | 254.2 by 70.0 | 17,793 |

![Core layout](doc/layout.png)

The plots below and those of the datasheet were made by `python3 doc/plots.py` from the same run, and the layout pictures by `$PYTHON_EXE doc/layout_png.py` from the GDS files that `make layout` builds: the core above, the held-output spectrum at typical, and the held gain of the bandwidth tones at three corners.

![Spectrum at typical](doc/spectrum_tt.png)

![Track bandwidth](doc/trackbw.png)

## Ports

| Pin | Direction | Level |
|---|---|---|
| vinp, vinn | in | common mode 0.60 V, 0.8 Vpp differential full scale, from 50 ohm per side |
| voutp, voutn | out | common mode about 1.07 V at typical, higher at the slow, cold corners and lower at the fast, hot ones, into 0.5 pF each |
| clk | in | 0 / vdd, 40 MHz, edges no faster than 100 ps, high is track, the falling edge samples |
| trim5 .. trim0 | in | static 0 / vdd, trim5 the MSB, mid code 32 |
| iref | in | 20 uA into the macro |
| vdd, vss | supply | 1.7 to 1.9 V |

## Use

`make typ` runs the hold and sfdr benches at typical and prints their figures. `make check` runs the Python tests, draws the four blocks, merges the fingers of their extracted netlists and then runs the whole sign-off on every configuration in signoff/ (musth.toml for the macro, and musth_core.toml, clkgen.toml, trimdac.toml and bias.toml for each drawn block alone). It is the command that CI (`.ci/run`) calls.

| Target | What it does |
|---|---|
| `make typ` | hold and sfdr benches at typical |
| `make layout` | draws the four blocks in Magic (the targets below) |
| `make core` | draws the core into build/musth_core.mag and build/musth_core.gds |
| `make clkgen`, `make trimdac`, `make bias` | draws that block into build/BLOCK/BLOCK.mag and build/BLOCK/BLOCK.gds |
| `make netlists` | extracts the four drawn blocks (`signoff extract`) and writes each with its parallel fingers merged into build/merged/BLOCK.spice, the netlists that the macro's benches simulate |
| `make corners` | draws the blocks, merges their netlists and runs the whole `signoff run` of the macro |
| `make trim CORNER=tt SAMPLES=0` | the trim procedure for one corner, nominal part (2 or more samples with mismatch), printing offset before, offset after and code |
| `make model CORNER=tt` | the model bench at one corner: block runs, the model's parameters, its SFDR (beside the transistors' at typical), the 1024-sample spectrum with noise and the 200-part trim population |
| `make test` | the pytest tests of the measurements and the model |
| `make check` | `make test`, `make layout`, `make netlists`, then `signoff run` on each configuration |

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45, Magic, Netgen and KLayout, the sky130A PDK under `$PDK_ROOT` and Python 3.11 with numpy and pytest. The plots of doc/ also need matplotlib, which CI does not use. Only a run that ends in SIGNOFF PASS is signed off. Until then, every row not yet met stands in signoff/pending with its best figure, and `.ci/run` prints that list. The specification also names scipy, which no measurement here needs, so it is not installed. The block benches in benches/blocks are plain decks for ngspice, run from that folder (`ngspice -b bootswitch.sp`), whose .spiceinit selects the kit's binning mode as the sign-off does.

In the CI run of the results above (`.ci/run` in a clean clone of 63b791b with an empty HOME, on 8 cores), `make check` (pytest, the drawing of the four blocks, the merge of their netlists and the whole sign-off of the five configurations) took 1215 s, and `.ci/run` took 20 min 18 s of wall time and 107.5 minutes of user CPU time (6,449 s, with 96 s of system time), from `/usr/bin/time -v`. A rerun on 9c6241f, which changed only a parser's structure and the design notes, gave the same results table in 24 min 42 s and 127.5 CPU-minutes, so the machine's load moves the figure by about a fifth. Both are under the aim of 152 CPU-minutes. Spread over two cores of this machine the run would take 55 to 65 minutes if both stayed busy, within CI's 120, though we did not run it on two cores. The run of eaaf10a on the same machine, whose benches simulated every extracted finger as its own device, took 365.4 CPU-minutes, so the merged fingers cut the run by a factor of 3.4. The design notes ("CPU time") give what we took out of the benches before and what did not pay. A trim sample took 34.7 s of CPU on average, against the architecture's 60 s.

The CPU time of each bench below is from `python3 doc/cpu_time.py` on the run's build/signoff. It sums each run's time from its start to the last write of its log, which with one single-threaded run to a core is its CPU time, and takes the trim and model benches' own counts. The runs shared 8 cores with up to ten processes at once, so the sum, 109.2 minutes, stands a little above the measured user time.

| Configuration | Bench | Runs | CPU (min) |
|---|---|---|---|
| musth | sfdr | 5 | 21.8 |
| musth | model | 5 | 19.8 |
| musth | trim | 30 | 17.3 |
| musth | hold | 15 | 9.5 |
| musth | faults | 6 | 8.3 |
| musth | trackbw | 5 | 8.3 |
| musth | stress_resolved | 11 | 5.8 |
| musth | stress | 11 | 5.8 |
| musth | trimrange | 15 | 3.2 |
| musth | noise | 5 | 2.4 |
| musth_core | core | 5 | 1.6 |
| trimdac | trimdac | 5 | 1.3 |
| clkgen | clkgen | 5 | 1.2 |
| bias | bias | 5 | 1.2 |
| musth | stability | 5 | 0.9 |
| musth_core | layout checks | 1 | 0.4 |
| bias | layout checks | 1 | 0.3 |
| trimdac | layout checks | 1 | 0.2 |
| clkgen | layout checks | 1 | 0.2 |
| all | | 137 | 109.2 |

## Files

| Path | Contents |
|---|---|
| circuits/ | one hand-written subcircuit per block: bootswitch, follower, musth_core, clkgen, trimdac, bias, and the top cell musth |
| benches/ | the sign-off benches (hold, sfdr, trackbw, stress, stress_resolved, noise, trimrange, stability, and core, clkgen, trimdac and bias for the drawn blocks alone), the macro with its reference, trim pins and ADC loads that they share (macro.spice), and block benches in benches/blocks |
| layout/ | the Magic scripts that draw the core, the clock generator, the trim DAC and the bias block from the kit's device generators, and draw.tcl, their shared drawing procedures |
| musth/ | the finger merge of the extracted netlists, and measurements: spectrum, bandwidth, device stress and start-up, noise summary, loop overshoot, DAC nonlinearity, trim search and the trim bench, and the error and noise model with its bench |
| signoff/ | musth.toml for the macro, musth_core.toml, clkgen.toml, trimdac.toml and bias.toml for the drawn blocks, the locked limits and the pending list |
| tests/ | pytest tests, with their inputs in tests/cases, and the planted faults in tests/faults |
| doc/ | the datasheet with its results table's generator tables.py, design review table, design notes, the layout's description, the plots with their generators plots.py (which needs matplotlib) and layout_png.py, and cpu_time.py, which sums a run's CPU time by bench |
