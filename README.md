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
 trim5..trim0 --> trimdac   (steers 100.8 uA between voutp and voutn)
```

In track (clk high) S1 drives the left plate of each hold capacitor with the input and S2 holds the right plate at vrst. At the falling clock edge S2 opens first, which fixes the charge on the right plates. S1 opens about 0.25 ns later, and S3 then shorts the left plates, so each right plate moves to vrst minus the held input. The held voltage is inverted, so the p-side follower drives voutn and the macro's gain is positive. The trim DAC sinks part of each follower's current, and a higher code lowers voutp minus voutn.

## Results

The table is the spec table (`build/signoff/musth/spec/table.md`) of the whole sign-off run that `.ci/run` made on 2026-12-24 in a clean clone of this commit's circuits, at the five corners of the specification. It ended SIGNOFF OPEN, with only the model row open. Every figure is from the schematic netlists. The model and the extracted core are not built yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held gain, +-0.4 V differential DC inputs, typical | at least 0.75, at most 1 | 0.91359 | V/V | tt | 0.91359 | 0.91359 | met on the schematic |
| Held gain, +-0.4 V differential DC inputs | at least 0.75, at most 1 | 0.92207 | V/V | ss_cold | 0.90468 | 0.92207 | met on the schematic |
| Clock cycles from supply ramp to a held output within 1 mV of settled | at most 4 | 3 | cycles | tt | 2 | 3 | met on the schematic |
| SFDR, 70.625 MHz at -1 dBFS of 0.8 Vpp differential, 40 MS/s, 64 samples | at least 58 | 76.57 | dBc | ss_cold | 76.57 | 89.57 | met on the schematic |
| Track bandwidth from a 50 ohm source per side | at least 400 | 615.5 | MHz | ss_hot | 615.5 | 1345.4 | met on the schematic |
| Differential output offset after trim, code from 1.8 V and 27 C, worst over 1.7 to 1.9 V and -40 to 85 C | at most 1.5 | 0.53 | mV | tt sample 5 | 0.017 | 0.53 | met on the schematic |
| Trim range each way from mid code, differential output | at least 20 | 20.466 | mV | ss_cold | 20.466 | 28.613 | met on the schematic |
| Differential output noise in hold, estimate from .noise (sampled kT/C from track plus follower noise in hold), 85 C | at most 200 | 191.1 | uV | ff_cold temp=85 | 165.8 | 191.1 | met on the schematic |
| Largest gate-source, gate-drain, drain-source, and off-channel gate-body voltage of any 1.8 V device | at most 1.95 | 1.9484 | V | ff_cold | 1.7704 | 1.9484 | met on the schematic |
| Power at 40 MS/s with the SFDR input | at most 2.8 | 1.8655 | mW | tt | 1.8655 | 1.8655 | met on the schematic |
| Model SFDR minus transistor SFDR, magnitude, typical | at most 3 |  | dB |  |  |  | not measured |
| SFDR stretch | at least 66 | 76.57 | dBc | ss_cold | 76.57 | 89.57 | met on the schematic (stretch) |
| Share of the model's 200-sample trim population within 1.5 mV | at least 99 |  | % |  |  |  | not measured (stretch) |
| Follower current source, source-drain voltage above saturation, track and hold, full scale of both signs, codes 0, 32 and 63 | at least 100 | 152.47 | mV | ss_cold | 152.47 | 665.3 | met on the schematic |
| Lowest held right-plate voltage, full-scale input | at least 0.15 | 0.31245 | V | ss_cold | 0.31245 | 0.34928 | met on the schematic |
| Offset after trim on slow, typical and fast parts, each trimmed at 1.8 V and 27 C and held over 1.7 to 1.9 V and -40 to 85 C | at most 1.5 | 0.532 | mV | ss_cold sample 5 | 0.017 | 0.532 | met on the schematic |

The plots below were made by `python3 doc/plots.py` from the same run: the held-output spectrum at typical, and the held gain of the bandwidth tones at three corners.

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

`make typ` runs the hold and sfdr benches at typical and prints their figures. `make check` runs the Python tests and then the whole sign-off on every configuration in signoff/. It is the command that CI (`.ci/run`) calls.

| Target | What it does |
|---|---|
| `make typ` | hold and sfdr benches at typical |
| `make corners` | the whole `signoff run` |
| `make trim CORNER=tt SAMPLES=0` | the trim procedure for one corner, nominal part (2 or more samples with mismatch), printing offset before, offset after and code |
| `make test` | the pytest tests of the measurements |
| `make check` | `make test`, then `signoff run` on each configuration |

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45, the sky130A PDK under `$PDK_ROOT` and Python 3.11 with numpy and pytest. Only a run that ends in SIGNOFF PASS is signed off. Until then, every row not yet met stands in signoff/pending with its best figure, and `.ci/run` prints that list. The specification also names scipy, which no measurement here needs, so it is not installed. The block benches in benches/blocks are plain decks for ngspice, run from that folder (`ngspice -b bootswitch.sp`), whose .spiceinit selects the kit's binning mode as the sign-off does.

The whole CI run (`.ci/run` in a clean clone with an empty HOME, pytest and the whole sign-off) took 3 min 58 s on 8 cores. In that run a trim sample took 26 to 38 s of CPU for 15 transient runs in one ngspice process.

## Files

| Path | Contents |
|---|---|
| circuits/ | one hand-written subcircuit per block: bootswitch, follower, musth_core, clkgen, trimdac, bias, and the top cell musth |
| benches/ | the sign-off benches (hold, sfdr, trackbw, stress, noise, trimrange), the macro with its reference, trim pins and ADC loads that they share (macro.spice), and block benches in benches/blocks |
| musth/ | measurements: spectrum, bandwidth, device stress and start-up, noise summary, trim search and the trim bench |
| signoff/ | musth.toml, the locked limits and the pending list |
| tests/ | pytest tests, with their inputs in tests/cases |
| doc/ | design review table, design notes, and the datasheet plots with their generator plots.py (which needs matplotlib) |
