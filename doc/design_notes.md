# MUSTH design notes

These notes keep each design failure met while building MUSTH, with its cause and fix, and the figures of block runs that the datasheet does not carry.

## Bootstrapped switch

### On-resistance against input

The block bench `benches/blocks/bootswitch.sp` holds the far side of S1 5 mV below its input and reads the current at the end of the eighth track phase. The table below is from its runs at four corners of process, temperature and supply with the first version of the switch, before the changes under "Device voltage at the edges of trk" below. After those changes the bench at tt, 27 C, 1.8 V gives 49.1 ohm at 0.6 V, an even part of -0.04 ohm, a change of 3.8 ohm over 0.4 to 0.8 V, a boost of 1.52 V and start-up in 2 cycles; the other corners were not rerun on the block bench, and the macro benches cover them.

| Corner | R at 0.6 V (ohm) | Even part (ohm) | Change 0.4 to 0.8 V (ohm) | Gate boost (V) | Cycles to boost within 1% |
|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 48.3 | -0.07 | 3.5 | 1.53 | 2 |
| ss, -40 C, 1.7 V | 48.7 | 0.03 | 5.0 | 1.46 | 2 |
| ss, 85 C, 1.7 V | 69.1 | -0.02 | 6.5 | 1.45 | 2 |
| ff, -40 C, 1.9 V | 25.5 | -0.02 | 1.3 | 1.62 | 2 |

The even part, R(vcm + x) + R(vcm - x) - 2R(vcm), stays far inside its 3 ohm budget and the total change inside 15 ohm. The change is almost linear in the input, because it comes from the body effect on the threshold, and the linear part cancels between the two sides. The gate boost is 0.85 vdd, set by the 400 fF bootstrap capacitor against about 70 fF on the gate node.

### Gate stuck half-way in hold at ss, 85 C

At ss, 85 C and 1.7 V the first bench showed the boost alternating between 1.45 V and 1.29 V from one cycle to the next. In every second hold phase the switch gate stalled near 0.85 V. M8 stayed on because its gate node p was held at the grounded bottom plate by M9, whose own gate is the half-discharged switch gate. M4, which should park p on the top plate, was off because the top plate had sagged to 1.42 V through M8 and the discharge pair, which left M4 below threshold. The loop is stable, so it draws current from the bootstrap capacitor all through hold.

We added M6, a small PMOS from vdd to p with its gate on trk. It pulls p to vdd as soon as trk falls, so M8 turns off whatever the switch gate is doing. In track its gate is at vdd and it stays off. After the change every hold phase discharges the gate to zero at all four corners.

### Device voltage at the edges of trk

The stress bench (`benches/stress.sp`, whole macro from a supply ramp, full-scale inputs) found four faults in the switch at ff, -40 C, 1.9 V. Each was fixed in turn, and the worst device voltage of the bootstrap went from 2.51 V to below 1.95 V.

| What failed | Cause | Fix |
|---|---|---|
| M5 saw 2.51 V from gate to source as trk rose | M12 let go of the bottom plate with trk. Until M11 conducts, the charged capacitor floats while it charges the gate, and the bottom plate fell to -0.62 V, where the junctions clamp it. | First a small nfet M13 from the input to the bottom plate, gated by trk. It pinned the bottom plate, but then the top plate rose with it before the gate had charged, and M8 saw 2.19 V from drain to source. With M13 at W = 0.5 the undershoot came back. M13 was removed and M12 now has its own inverter, whose weak nfet releases the bottom plate about 0.2 ns after trk rises, once the gate is up. |
| M2 saw 2.47 V from gate to body while off | At trk rise n1 is kicked up before the inverted clock pulls n2 down. For a few tens of ps the gate of M2 passes 2.5 V with its source and drain still at vdd or above. | M1 and M2 sit in a p-well inside a deep n-well, tied to vdd. Their gates never go more than vdd above that body. |
| M3 saw 2.56 V from gate to source at the first hold after power-up | C2 was kicked by the inverted trk, so n2 rose to 2 vdd while the uncharged top plate was still near the input level. In steady state the same edge left only 50 mV of margin, because the top plate dips as the gate is discharged. | C2 is now kicked by hld, which rises after the non-overlap gap, when the top plate has recovered, and falls before trk rises. |
| M3 saw 2.47 V from gate to body at turn-off | With n2 falling from 2 vdd to vdd over a source and drain at vdd, the gate passes 2.5 V while the channel is already off. | M3 joins M1 and M2 in the p-well tied to vdd. |

After the clock generator was reworked (see below), the fast trk edge (36 to 40 ps at ff) still kicked the switch's own small nodes past the rails through overlap capacitance, and the stress bench gave 2.03 V at ff, -40 C and 2.01 V at ff, 85 C.

| What failed | Cause | Fix |
|---|---|---|
| M10 and the trkb inverter saw 2.03 V | trkb, lightly loaded once C2 moved to hld, was kicked 0.13 V above vdd as trk rose, and mid was kicked below vss as M10 turned off | 40 fF MIM on trkb (20 fF still left 1.96 V) |
| M5 saw 2.01 V at ff, 85 C | while the gate charges at the start of track, its current returns through M12, and at W = 6 the bottom plate dipped 0.11 V below vss | M12 at W = 12 |
| M8, M4 and M9 saw 1.965 V | the trk edge kicked p 28 mV above vdd through M5 and M6 while the gate sat slightly below vss | 15 fF MIM on p, raised to 35 fF for the extracted core (below) |
| M12 saw 1.96 V | release was kicked above vdd at the trk edges | 20 fF MIM on release |

With these the stress bench gives 1.948 V at ff, -40 C and 1.9475 V at ff, 85 C, met with little margin. The kicks start at the trk edge itself. Slowing the clock generator's trk driver would remove them at their source, but that edge also starts the S1 gate discharge, whose margin to hld rising is 0.14 ns at ff, 85 C, so in this first cut the switch's own nodes carry the loads. The bootswitch block bench at tt then gives 49.6 ohm at 0.6 V, an even part of -0.04 ohm, a change of 3.9 ohm, a boost of 1.51 V and start-up in 2 cycles.

The deep n-well has to be drawn with the core.

### Margin at the supply crossings

The stress row allows 1.95 V on any 1.8 V device, and the stress_crossing row asks the same at 1.7 V and 1.9 V at every corner. The first cut met the five corners with 1.6 mV to spare, and at ss, -40 C and ss, 85 C with a 1.9 V supply M1 and M2 saw 1.9535 V and 1.9549 V from gate to source at the trk rising edge (`signoff sim signoff/musth.toml stress --corner ss_cold --at vdd=1.9`, and `--corner ss_hot`). C1 and C2 pumped n1 and n2 a whole supply above vdd, so at the edge, when n2 had not yet recovered from the fall of hld, n1 stood more than vdd above it.

We now divide the pump step. A 12.5 fF MIM from each pumped node to vss, against the 50 fF pump capacitor, brings the step down to about 0.75 vdd. M1 and M2 dropped out of the worst devices at every corner, and at ss, -40 C, 1.7 V n2 still sits 1.26 V above the refilled top plate at the end of hold (`signoff sim signoff/musth.toml stress --corner ss_cold`), so the top plate reaches vdd. The bootswitch block bench with the sign-off header of ss, -40 C, 1.7 V in place of its `.lib` line gives 46.8 ohm at 0.6 V, a boost of 1.503 V and start-up in 2 cycles, the same as before the divider to 0.1 ohm and 1 mV. The plain bench at typical (`cd benches/blocks && ngspice -b bootswitch.sp`) gives 47.6 ohm at 0.6 V, an even part of -0.08 ohm, a change of 3.1 ohm over 0.4 to 0.8 V, a boost of 1.560 V and start-up in 2 cycles.

The clock generator's trk edges are slower now (see "Margin at the supply crossings" under the clock generator), so we tried to drop the three MIM loads that guard the switch's small nodes. None could go.

| Attempt | What failed | Cause |
|---|---|---|
| trk output stage at 10/5 um, edges of 70 to 120 ps, without the 40 fF on trkb, the 20 fF on release and the 15 fF on p | 1.9876 V on M10 at ff, -40 C, 1.9 V and 2.0125 V on M7 at ss, 85 C, 1.9 V (`signoff sim signoff/musth.toml stress --corner ff_cold --at vdd=1.9`, and `--corner ss_hot`) | trkb rose 65 to 85 mV above vdd at the trk rising edge. trkb fell before p did, so M10 let go of the S1 gate first, and the fall of p then kicked the floating gate 0.11 V below vss. |
| final clock generator, without the 15 fF on p | 1.956 V on M8, M4 and M9 at ss, 85 C, 1.9 V | p falls faster and kicks the S1 gate below vss before M8 conducts |
| final clock generator, without the 15 fF on p and the 20 fF on release | 1.971 V on M12 at ff, 85 C, 1.9 V | release went 70 mV above vdd at the trk rising edge |

The last two were trial copies of the circuits, run as the stress deck with the sign-off header straight in ngspice, and were not committed. The three loads stay as they were.

### Margin on the extracted core

Once every bench simulated the extracted core, the stress rows missed at 1.9 V. `make core && signoff sim signoff/musth.toml stress --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=1.7,1.9 -j 3` gave 1.9553 V at tt, 1.9630 V at ss_cold, 1.9554 V at ss_hot, 1.9595 V at ff_cold and 1.9571 V at ff_hot with a 1.9 V supply, and 1.77 V or less at 1.7 V. That was after the bootstrap's tracks had been ordered against the clock lines and Cp had grown from 15 to 35 fF. Two faults remained, both at the trk rising edge.

| What failed | Cause |
|---|---|
| M8, M4 and M9 saw 1.955 to 1.96 V between p and the S1 gate | p rose 55 mV above vdd as trk rose, with the gate at vss. The p track ran from Cp at the left end of the band to the gate drive, beside trk over 100 um and beside trkb over 53 um, and took 4.0 fF from trk and 3.9 fF from trkb. |
| M7 saw 1.963 V from gate to drain at ss, -40 C, 1.9 V, at the first track phase after power-up | trkb fell before p, so M10 let go of the S1 gate first. p then fell over about 0.3 ns, and through M8's overlap it pulled the floating gate 59 mV below vss before M8 conducted. The same happened at every track phase, 49 mV at ss, -40 C. |

We mended both at their cause. Cp and M6 now stand next to the gate drive, right of the bootstrap capacitor, so the p track spans only the gate drive and runs beside the bottom-plate track. In the extraction trk gives p 0.30 fF, trkb gives it none and release 0.54 fF in place of 1.8 fF. The trkb inverter's nfet went from W = 1.5 to W = 0.7, so that trkb falls over 0.22 to 0.57 ns, and M10 holds the gate while p falls and M8 takes over. The gate now dips at most 28 mV below vss and p rises at most 14 mV above vdd. The pfet still turns M10 on fast as trk falls, and the S1 gate is discharged 0.097 ns or more before hld rises, against 0.092 ns at ff, 85 C, 1.9 V with the circuits before the change.

The attempts on the way, each with the stress deck:

| Attempt | Result at 1.9 V | Cause | Run |
|---|---|---|---|
| the extracted netlist without its trk to p and trkb to p capacitors | 1.9424 V on M7 at tt | the p kick went, and the gate dip at the first track phase was left | trial copy |
| the trkb nfet at W = 0.5 alone | M7 at 1.9195 V, but still 1.9558 V on M9 at tt | the gate dip went, and the p kick was left | trial copy |
| the trkb nfet at W = 0.5, with Cp and M6 moved to the gate drive | 1.9518 to 1.9573 V, on Mreleasen, M12 and M10 | release rose up to 57 mV above vdd as trk rose, and M10 saw up to 1.956 V from trkb. The p track had shielded them from trk, and across the row it left empty trk gave trkb 1.88 fF and release 1.35 fF, against 0.87 and 0.66 fF before. | `signoff sim signoff/musth.toml stress --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=1.9 -j 2` |
| the same with a vss shield in the p row from the left vss column to the p track | 1.9399 to 1.9462 V, the core at most 1.9426 V | trk gives trkb 0.53 fF and release 0.67 fF. The bootswitch block bench then gave 49.28 ohm and a boost of 1.521 V at typical, against 48.29 ohm and 1.544 V with the nfet at W = 1.5, since M10 fought M8 longer as the gate charged. At ss, 85 C, 1.9 V it gave 59.07 ohm against 57.11 ohm. | the same command, and the block bench with the sign-off header |
| the trkb nfet at W = 0.7 | 1.9399 to 1.9466 V, the core at most 1.9420 V, 48.37 ohm and 1.542 V at typical, 57.45 ohm at ss, 85 C, 1.9 V | kept. At W = 1.0 the gate dipped 27.7 mV at ss, -40 C against 21.0 mV at W = 0.7 | the same, and trial copies at W = 1.0 |
| Cp back at 15 fF | p rose 20 to 21 mV above vdd, against 12 to 14 mV with 35 fF | the overlap of M5 and M6 kicks p as trk rises | trial copy |
| M12 on trkb, without the release inverter and Crelease | the boost fell by 66 mV at ss, -40 C and 82 mV at ff, -40 C, and trkb still rose 31 mV above vdd | M12 needs trkb to fall later than M10 does. trkb then fell over 0.5 to 0.8 ns, and M10 fought M8 all that time. | trial copy |
| Mreleasep at W = 1 (was 2) | release rose 30 mV above vdd, against 40 mV, and the core's worst fell to 1.934 V at ff, 85 C, but the S1 gate was discharged only 0.090 ns before hld rose at ff, 85 C, 1.9 V, against 0.103 ns | M12 grounds the bottom plate later, so the top plate stays high longer while the gate discharges. Not taken, since the clock generator sets the row. | trial copy, and the clkgen block bench with the sign-off header |
| the same with Minvp at W = 2 (was 3) | trkb rose 25 mV above vdd, against 31 mV, but the gate margin to hld fell to 0.053 ns at ff, 85 C, 1.9 V | M10 turns on later | trial copy, and the clkgen block bench |

Trial copies were the extracted netlist of the sign-off run with the change made in it, run as the stress deck with the sign-off header straight in ngspice, and were not committed.

The runs `signoff sim signoff/musth.toml stress --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=1.9 -j 2` and the same with `--at vdd=1.7` give the figures below. In the extracted netlist x145 is the n side's Mreleasen, x80 its Mreleasep and x6 its M8.

| Corner | vdd (V) | vmax (V) | Worst device | Worst in the core (V) | Start-up (cycles) |
|---|---|---|---|---|---|
| tt, 27 C | 1.9 | 1.9423 | vds of xclock.xmtrke1n | 1.9396, release above vdd | 3 |
| ss, -40 C | 1.9 | 1.9466 | vds of xclock.xmtrke1n | 1.9370, release below vss as trk falls | 3 |
| ss, 85 C | 1.9 | 1.9399 | vds of xclock.xmclockn | 1.9394, M8 | 4 |
| ff, -40 C | 1.9 | 1.9457 | vds of xclock.xmtrke1n | 1.9403, release above vdd | 3 |
| ff, 85 C | 1.9 | 1.9420 | vds of xcore.x145 | 1.9420, release above vdd | 4 |
| tt, 27 C | 1.7 | 1.7432 | vds of xclock.xmtrke1n | | 3 |
| ss, -40 C | 1.7 | 1.7493 | vds of xclock.xmtrknanda | | 3 |
| ss, 85 C | 1.7 | 1.7410 | vds of xclock.xmclockn | | 3 |
| ff, -40 C | 1.7 | 1.7471 | vds of xclock.xmtrke1n | | 3 |
| ff, 85 C | 1.7 | 1.7401 | vds of xclock.xmtrke1n | | 4 |

Both stress rows and the start-up row are met at every corner and both supplies, with 3.4 mV to spare. The aim of 1.92 V was not reached. In the clock generator a dozen devices see 1.940 to 1.947 V (see "Margin at the supply crossings" under the clock generator), and in the core the release and trkb inverters still rise 28 to 42 mV above vdd as trk rises, from the overlap of their own devices. Start-up takes 4 cycles at ss, 85 C and ff, 85 C, as it did at 1.9 V before these changes.

The other rows on the extracted core after the change:

| Figure | tt | ss, 85 C | ss, -40 C | Run |
|---|---|---|---|---|
| held gain | 0.8988 | 0.9023 | 0.9095 | `signoff sim signoff/musth.toml hold --corner tt,ss_hot,ss_cold --samples 0 -j 2` |
| right_min_v (V) | 0.3391 | 0.3353 | 0.3354 | the same |
| source_margin_mv (mV) | 407.7 | 296.0 | 134.8 | the same |
| sfdr (dBc) | 87.78 | 83.73 | 75.76 | `signoff sim signoff/musth.toml sfdr --corner tt,ss_hot,ss_cold -j 2` |
| power (mW) | 1.918 | 1.816 | 1.731 | the same |
| trackbw (MHz) | 772.9 | 530.1 | 660.5 | `signoff sim signoff/musth.toml trackbw --corner tt,ss_hot,ss_cold -j 2` |

With the trkb nfet at W = 0.5 the same runs gave held gains of 0.8989, 0.9023 and 0.9095, 75.71 dBc at ss, -40 C and 524.2 MHz at ss, 85 C. At W = 0.5 M10 fought M8 for longer as the gate charged, and the boost at typical fell by 23 mV, against 2 mV at W = 0.7, so we kept W = 0.7. `signoff sim signoff/musth.toml noise --corner ff_cold,ff_hot -j 2` gives 178.8 uV, and `make core && signoff run signoff/musth_core.toml` ends SIGNOFF PASS.

The clkgen block bench with the sign-off header of each corner gives a trke lead of 0.210 to 0.383 ns, a gap from trk falling to hld rising of 0.290 to 0.589 ns and from hld falling to trk rising of 0.310 to 0.593 ns, and the S1 gate low 0.097 to 0.252 ns before hld rises, over the eleven cases of the table under the clock generator. The plain bench at typical (`cd benches/blocks && ngspice -b clkgen.sp`) gives a lead of 0.282 ns, gaps of 0.395 and 0.419 ns and a gate margin of 0.154 ns. The plain bootswitch bench at typical gives 48.37 ohm at 0.6 V, an even part of -0.08 ohm, a change of 3.3 ohm over 0.4 to 0.8 V, a boost of 1.542 V and start-up in 2 cycles.

## Follower

### pfet_01v8 has no headroom at 1.7 V, ss, -40 C

The plan used a pfet_01v8 follower. At ss, -40 C its threshold is near 1 V, and at 380 uA the source-gate voltage of a W L = 120 um2 device is 1.3 V. With the held common mode at 0.55 V and full scale, the output reaches 2.05 V, above the 1.7 V supply, so the current source has no room at all. We moved the follower to pfet_01v8_lvt, W = 240, L = 0.5, whose source-gate voltage is 0.55 V at typical and 0.74 V at ss, -40 C. Its mismatch coefficient is 1.9 times larger, which W L = 120 um2 covers (offset sigma of the pair near 1.45 mV). The hold bench's current-source margin row showed at least 152 mV at ss_cold in the first cut, codes 0, 32 and 63, full scale of both signs. The README gives the present figure.

### Output capacitor and noise

With the planned 0.25 pF output capacitor, the noise bench at tt, 85 C gave 176 uV of hold noise and 192 uV in all. The current source contributes as much as the follower, because its gm is close to the follower's at the saturation voltage that headroom allows. We raised the output capacitor to 0.5 pF, which brought ff, 85 C (the worst corner) to 191 uV. The estimate gm/C puts settling to 0.05% near 2 ns, well inside the hold phase.

## Reset switch S2

The trackbw bench gave 399 MHz at ss_hot, against 400 MHz. An operating-point read in track showed R(S2) of 104 ohm at typical for W = 10, against the 40 ohm budget, because S2's source sits at vrst and body effect takes about 0.1 V of its overdrive. S2 is now W = 26 (four fingers, two drain fingers on the right plate), and ss_hot gives 617 MHz.

## SFDR floor

At typical the first sfdr run gave 67.4 dBc SFDR and 58.6 dB SNDR, with spurs spread over many bins near -70 dBc. Rerunning the same deck with a 5 ps step and with reltol = 1e-5 changed no spur by more than 2 dB, so the spurs were the circuit's and not the integration's. After the S2, output-capacitor and bootstrap changes, the CI run gives 76.6 dBc at ss_cold and up to 89.6 dBc at the other corners. The floor run at -20 dBFS is in the Model section below. It puts the transistor floor 36.8 dB under the third harmonic at -1 dBFS.

## Clock generator

The generator is a cross-coupled NOR latch on clk, with the trk and hld outputs fed back through two-inverter delays to set the non-overlap gaps. trke comes from the track side of the latch, and trk from trke, so trk always falls after trke.

| What failed | Cause | Fix |
|---|---|---|
| trk rose 0.56 ns after hld fell at tt and 0.74 ns at ss, against 0.6 ns | trk was four inverters after trke, so the delay that trk needs at the falling edge was added again at the rising edge. | trk is now NAND(trke driver, trke delayed by three small inverters). It still falls 0.20 to 0.35 ns after trke, and rises about 0.12 ns after it. |
| clk to trke grew from 0.309 to 0.326 ns at tt | the NAND loads the trke driver | first trke stage widened from 2/1 to 3/1.5 um |
| sizing comments were wrong | the first block bench loaded the generator with stand-ins for S2 and S3 of the wrong size | the block bench now loads the generator with the real core |
| small internal nodes overshot the rails by 0.1 to 0.27 V at ff, 1.9 V (2.17 V across a device) | a fast edge turning a device off dumps its channel and overlap charge on a lightly loaded output before the other device pulls | the long-L delay inverters became L = 0.15 with MIM loads, every node sees a slow edge or carries a MIM well above its driver's overlap, the three clock input inverters became one with 4.5 fF, and trke_late is driven through a 3 kohm poly resistor |
| the trk NAND's stack node sat 0.2 V below vss all through track | the bottom nfet's channel charge was trapped when trke_late fell | a 0.6 um keeper nfet gated by track |
| trk overshot 74 mV | channel charge of the output pfet | middle stage narrowed, output pfet 28 um and nfet 15 um |
| tuning at plain `.lib` corners missed the sign-off figures by 5 mV of overshoot and 40 ps of lead | the kit's corner sections use nominal MIM and poly, while sign-off swaps in the high and low parameter files | block runs use the sign-off corner header |

The generator's devices now stay at or below 1.948 V at ff, 1.9 V. The reworked stages added delay, so trke falls 0.42 ns after clk at typical and 0.58 ns at ss, 85 C, later than the nominal 0.3 ns of the timing plan, and trke's slowest edge is 156 ps at ss, -40 C, since S2 grew to W = 26. The sampling instant only moves with it, and every gap and lead is inside its window at every corner.

### Margin at the supply crossings

After the pump divider in the bootstrap, the clock generator held the worst devices at 1.9 V. The stress bench (`signoff sim signoff/musth.toml stress --corner ss_cold --at vdd=1.9`) gave 1.9524 V on the trke_late inverter's nfet, and the hold-side latch pfet (xmholdpb) saw 1.9518 V. Each small node of the generator rose 35 to 52 mV above vdd or fell as far below vss at some edge.

The cause is the same at every node. While a stage's input rises, its gate-drain capacitance carries a current into the output, which the pfet, still on but weakening, holds against the supply. The output sits above vdd by the pfet's resistance times that current, until the nfet takes over. A lone inverter driven by a ramp of 100 ps from 10 to 90 % at ff, -40 C, 1.9 V rose 36 mV above vdd into 20 fF and 24 mV with a 200 ps ramp, and skewing its pfet and nfet widths changed that little (trial decks, not committed). So each node's excess falls only with slower edges on its input or a heavier load of its own, and halving it needs edges about twice as slow on every stage. The feedback paths that set the gaps run through five to seven stages, and the gaps must stay within 0.2 to 0.6 ns over a 2:1 spread of delay between ff, -40 C, 1.9 V and ss, -40 C, 1.7 V. That leaves room to slow the stages by about 10 %, not by half.

The changes below therefore slow the trk and hld outputs to a set rate and remove the largest excesses, and every device stays at or below 1.9467 V. The aim of 1.92 V, 30 mV of margin, was not reached.

| Change | Reason |
|---|---|
| trk output stage 20/10 um (was 28/15) and middle stage 2.5/2.5 um (was 3.5/3) | trk edges of 48 to 67 ps at ff and 77 to 86 ps at ss, 1.7 V, against 36 to 40 ps at ff |
| 14 fF on hld_drive (was 8 fF) | hld edges of 82 to 96 ps at ff, -40 C, 1.9 V and 128 to 155 ps at ss, -40 C, 1.7 V, and a smaller kick on hld_drive |
| 1 um nfet from trke_late to vss, gated by track | trke_late rose 52 mV above vdd while the slow ramp on trke_delayed passed its inverter's high switching point. The nfet pulls it down first. That edge has no timing role. |
| 12 fF on hold_stack, 10 fF on track_stack (were 5 fF each) | the raw clock and clock3 edges lifted the stack nodes 41 to 52 mV above vdd |
| 5 fF on trk_stage1 (was 2 fF), 6 fF on track_return (was 3.9 fF) | their fast edges kicked trk_stage2 and the hold latch's nfet past the rails |
| poly resistor 1.4 um long (was 2.4 um), 5 fF on trke_delayed (was 8 fF), 3.4 fF on hold_return1, 7 fF on hold_return, 8 fF on track_return1 | re-budget the lead and the gaps for the slower trk edges |

| What failed | Cause | Run |
|---|---|---|
| trk output stage at 10/5 um and middle stage at 1.5/1.2 um: trk_stage2 went 46 mV above vdd and its nfet saw 1.9528 V at ss, -40 C, 1.9 V, and trk rose 0.614 ns after hld fell at ss, -40 C, 1.7 V | the small middle stage left trk_stage2 light and fast, and the slow trk rise lengthened the gap | `signoff sim signoff/musth.toml stress --corner ss_cold --at vdd=1.9` and the clkgen block bench with the sign-off header |
| each line driven straight by a NOR of the clock and the delayed other line, with two-inverter feedback delays | the gaps shrank to 0.18 to 0.36 ns, but the S1 gate fell 10 to 55 ps after hld rose, and the delay inverters, kicked by the lines through the large feedback pfets, reached 2.02 V at ss, 85 C, 1.9 V | trial copy |
| eight steps that each added 40 % to the MIM load of the three nodes with the largest excess | the largest excess fell from 54 to 43 mV, but the lead grew to 0.51 ns and the rising gap to 0.68 ns at ss, -40 C, 1.7 V | trial copies |
| trke_late inverter at 4/2 um or 3/3 um in place of 8/1.6 um | trke_late still rose above vdd, and the inverter and the NAND's nfet reached 1.953 to 1.960 V. The lower switching point also moved the lead at ss, -40 C, 1.7 V to 0.415 ns. | trial copies |
| a 2 um nfet on trke_late | it fought the 8 um pfet until trke_delayed rose, and the pfet saw 1.953 V | trial copy |

Trial copies were run as the stress deck and the clkgen block bench with the sign-off header straight in ngspice, and were not committed.

The clkgen block bench, with the sign-off header of each corner in place of its `.lib` line, gives the timing below in ns. The plain bench at typical (`cd benches/blocks && ngspice -b clkgen.sp`) gives a lead of 0.282 ns, gaps of 0.396 ns and 0.419 ns and a gate margin of 0.141 ns, with trk edges of 68 and 63 ps.

| Corner, supply | trke lead | trk fall to hld rise | hld fall to trk rise | S1 gate low before hld | trk fall, rise (ps) | hld rise, fall (ps) |
|---|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 0.282 | 0.396 | 0.419 | 0.141 | 68, 63 | 122, 110 |
| tt, 27 C, 1.7 V | 0.310 | 0.438 | 0.463 | 0.162 | 72, 68 | 130, 117 |
| tt, 27 C, 1.9 V | 0.261 | 0.362 | 0.384 | 0.124 | 64, 59 | 116, 106 |
| ss, -40 C, 1.7 V | 0.384 | 0.589 | 0.594 | 0.240 | 77, 83 | 155, 128 |
| ss, -40 C, 1.9 V | 0.311 | 0.462 | 0.470 | 0.179 | 67, 68 | 131, 112 |
| ss, 85 C, 1.7 V | 0.373 | 0.556 | 0.578 | 0.212 | 86, 83 | 157, 148 |
| ss, 85 C, 1.9 V | 0.315 | 0.462 | 0.482 | 0.162 | 77, 73 | 140, 134 |
| ff, -40 C, 1.9 V | 0.212 | 0.291 | 0.311 | 0.097 | 55, 48 | 96, 82 |
| ff, -40 C, 1.7 V | 0.253 | 0.354 | 0.376 | 0.128 | 62, 55 | 109, 91 |
| ff, 85 C, 1.9 V | 0.226 | 0.296 | 0.325 | 0.084 | 67, 53 | 106, 108 |
| ff, 85 C, 1.7 V | 0.260 | 0.346 | 0.379 | 0.109 | 73, 59 | 116, 117 |

The stress bench then gives the figures below, each from `signoff sim signoff/musth.toml stress --corner C --at vdd=1.7,1.9` (and `--corner tt` for 1.8 V). The stress_crossing row is met at every corner.

| Corner | vdd (V) | vmax (V) | Worst device | Start-up (cycles) |
|---|---|---|---|---|
| tt, 27 C | 1.7 | 1.7431 | vds of xclock.xmclockn | 2 |
| tt, 27 C | 1.8 | 1.8432 | vds of xclock.xmtrke1n | 3 |
| tt, 27 C | 1.9 | 1.9440 | vds of xclock.xmtrke1n | 3 |
| ss, -40 C | 1.7 | 1.7495 | vds of xclock.xmtrknanda | 3 |
| ss, -40 C | 1.9 | 1.9467 | vds of xclock.xmtrke1n | 3 |
| ss, 85 C | 1.7 | 1.7426 | vgd of xcore.xs1n.xm7 | 3 |
| ss, 85 C | 1.9 | 1.9446 | vds of xcore.xs1n.xm8 | 3 |
| ff, -40 C | 1.7 | 1.7472 | vds of xclock.xmtrke1n | 3 |
| ff, -40 C | 1.9 | 1.9463 | vds of xclock.xmtrke1n | 3 |
| ff, 85 C | 1.7 | 1.7422 | vds of xcore.xs1n.xm8 | 3 |
| ff, 85 C | 1.9 | 1.9436 | vgs of xcore.xs1n.xm12 | 3 |

The whole-macro benches after the change, each from `signoff sim signoff/musth.toml BENCH --corner C`:

| Bench | tt | ss, 85 C | ss, -40 C |
|---|---|---|---|
| sfdr (dBc) | 90.66 | 82.14 | 74.75 |
| power (mW) | 1.869 | 1.778 | 1.695 |
| trackbw (MHz) | 908.9 | 630.8 | 784.2 |
| hold gain | 0.9205 | 0.9216 | 0.9293 |
| right_min_v (V) | 0.345 | 0.339 | 0.330 |
| source_margin_mv (mV) | 394.2 | 285.9 | 133.2 |

At ss, -40 C the same sfdr and hold runs on the circuits before this change gave 75.09 dBc and 132.9 mV, so the change costs 0.3 dB of SFDR there and leaves the margin as it was.

### Earlier steps of the latch

Three earlier failures of the latch and its NAND, which the schematic's comments used to carry.

| What failed | Cause | Fix |
|---|---|---|
| track_stack floated 0.24 V above vdd after the feedback turned off | the feedback pfet of the track latch sat at vdd, so the stack node was left floating between two off pfets | the feedback pfet moved to the output, so the clock3 pfet ties the stack node to vdd |
| the hold latch's nfet saw 1.949 V at ff, -40 C, 1.9 V | 3.9 fF on track_return let track_return1's edges kick it past the rail | 6 fF on track_return |
| trke_late took the NAND's rising edge | trke_late first drove the nfet at the NAND's output, so the output edge coupled into it through that nfet's gate | trke_late drives the bottom nfet, and the keeper holds the stack node |


### Drawn block

The schematic was tuned with no wiring. The drawn block adds 4 to 20 fF of wiring to every node, and that alone moved the timing far out of its window. Removing every wiring capacitor from the extracted netlist gave back the schematic's figures exactly (0.282, 0.396 and 0.419 ns at tt), so the devices themselves were drawn as in the schematic. The figures below are from the block bench, `signoff run signoff/clkgen.toml`, and the stress bench on the trial configuration, `signoff sim signoff/trial_clkgen.toml stress --corner C --at vdd=1.9`, which simulates the extracted block inside the macro.

| Step | Result | Cause | What we changed |
|---|---|---|---|
| one band of 222 um with the net tracks between tight vss shields, schematic sizes | trke lead 0.387 ns and gaps of 0.765 and 0.761 ns at tt, 0.526, 1.098 and 1.075 ns at ss, -40 C, 1.7 V | track_return ran the whole band and carried 47.6 fF, hld 45.6 fF and trke_drive 24.1 fF | two bands facing one channel, so the loop through both feedback delays closes at one end, and the MIM loads in rows outside the rails |
| two bands, MIM rows, schematic sizes | 0.387, 0.606 and 0.709 ns at tt | each node still carried 4 to 20 fF, most of it at the devices, their via stacks and the MIM lines rather than in the channel. Dropping the shields and halving the channel moved the gaps by 0.02 ns or less. | none in the drawing. The circuit was re-tuned in the steps below. |
| the same, stress row | 1.9592 V at ss, -40 C, 1.9 V, clock3 59 mV above vdd at the rising clock edge (vds of the clock inverter's nfet), next hold_return1 at 1.9448 V | 0.89 fF from clk to clock3, at the inverter's own stubs, on a 5.6 fF load | Cclock 1.5 to 2.2 um (11 fF) |
| MIM loads cut by their node's extracted wiring, drivers on the slow paths made wider (feedback first stages 1.5 to 2 times, latch pfets 4.5 um, trke1n 3.2 um, NAND and middle trk stage wider) | timing back near the schematic (0.288, 0.387 and 0.431 ns at tt, 0.383, 0.541 and 0.595 ns at ss, -40 C, 1.7 V), but 1.9709 V at ss, -40 C and 1.9677 V at ff, -40 C, 1.9 V | hold_return rose 65 mV above vdd with its MIM removed and a faster hold_return1, track_return1 63 mV with 2.8 fF, trke_drive 1.9536 V with no MIM and a wider trke1n. Wiring does not stand in for a MIM, since part of it couples the node to its own input. | the feedback delays went back toward the schematic |
| feedback first stages as in the schematic, Chold_return and Ctrack_return removed, Chold_return1 1 um, Ctrack_return1 1.3 um, Ctrke_drive 1.3 um | 1.9596 V at ss, -40 C and 1.9559 V at ff, -40 C, 1.9 V | hold_return 1.9589 V and track_return1 1.9567 V above vdd | the four feedback loads as in the schematic |
| feedback loads as in the schematic, Ctrke_drive 1.5 um | 1.9480 V at ss, -40 C and 1.9435 V at ff, -40 C, 1.9 V, met at all five corners, but gaps of 0.823 and 0.898 ns at ss, -40 C, 1.7 V | the wiring on the feedback nodes and the latch outputs | the first pfet of each feedback delay 0.84 to 1.26 um, which the sweep below showed to be the strongest lever |
| first feedback pfets 1.26 um, Ctrack_return 2 um, Chold_return 2.1 um | 1.9501 V at ss, -40 C, 1.9 V | hld's rising edge lifted hold_return1 above vdd through the wider pfet | Chold_return1 1.3 to 1.5 um |
| Chold_return1 1.5 um | 1.9491 V at ss, -40 C and 1.9487 V at ff, -40 C, 1.9 V | track_return1 lifted above vdd as trk rises | Ctrack_return1 2 to 2.2 um |

Each device's share of the gaps came from single changes on the extracted netlist at ss, -40 C, 1.7 V, starting from gaps of 0.823 and 0.898 ns. Widening a driver by half, or a stack pair by 30 %, gave these changes (ns).

| Change | trk fall to hld rise | hld fall to trk rise |
|---|---|---|
| Mtrackreturn1p 0.84 to 1.26 um | -0.117 | 0 |
| Ctrack_return1 2 to 1.5 um | -0.066 | 0 |
| Mholdreturn1p 0.84 to 1.26 um | 0 | -0.085 |
| Mtrke1n 2 to 3 um | 0 | -0.035 |
| track latch pfets 4 to 5.2 um | 0 | -0.033 |
| Chold_return1 1.3 to 1 um | 0 | -0.029 |
| hold latch pfets 2.6 to 3.4 um | -0.027 | 0 |
| Mhld1n 2 to 3 um | -0.024 | 0 |
| Mtrknanda 4 to 6 um | 0 | -0.022 |
| Chold_return 1.87 to 1.4 um | 0 | -0.019 |
| Ctrack_return 1.73 to 1.3 um | -0.017 | 0 |
| Mtrk2n 3.5 to 5.25 um | 0 | -0.012 |

Shortening the poly resistor from 1.4 to 1 um moved the lead by 9 ps only, since the lead is set by the NAND and the trk stages.

Two drawing faults came up on the way. The kit's MIM generator draws nothing under 2 um unless it is given `wmin` and `lmin`, and the design rules allow 1 um. The generated MIM cell also carries its bottom plate's metal4 pad on its right, so its plate sits 0.73 um left of the cell's centre, and a 1 um load placed by its centre lost its top-plate connection (LVS found 24 nets against 22).

The block as drawn now gives the gaps and stress figures of the clock generator's section in doc/layout.md. Against the schematic's design, the gaps at ss, -40 C, 1.7 V are 0.742 and 0.841 ns in place of 0.589 and 0.594 ns, and the lead 0.412 ns in place of 0.384 ns, so they stand above the architecture's 0.6 ns and 0.4 ns there. At ff, -40 C, 1.9 V they are 0.236, 0.396 and 0.464 ns. The largest device voltage at 1.9 V is 1.9482 V at ss, -40 C (1.9467 V before), and start-up takes 4 cycles at every corner at 1.9 V and at 1.7 V, typical, against at most 4. It took 3 and 2 cycles there with the schematic, and the first drawing with the schematic's sizes already took 4 at ss, -40 C, 1.9 V.

### Device voltage resolved in time

The stress bench runs at ngspice's default largest step of 50 ps, and a kick that lasts a few picoseconds falls between its points. The stress_resolved bench (benches/stress_resolved.sp) judges one steady clock cycle at a step of at most 2.5 ps, which its post-script checks on the saved points, at the five corners and at both supply crossings of each. It starts in track from an operating point with the supply steady, lets the first hold phase pump the bootstraps up, and judges the cycle that starts with the rising clock edge at 13.5 ns. A trial run of three whole cycles from hold at ss, -40 C, 1.9 V gave the same largest voltage in every cycle to 0.1 mV. Only the trim DAC's own devices differed in the first cycle, which starts from the operating point in hold (1.9248 V against 1.9053 V). The judged cycle of the bench gave 1.9534 V against 1.9533 V for the second cycle of that run.

On the circuit as it stood, the bench gave 1.9533 V at ss, -40 C, 1.9 V, where the stress bench reads 1.9481 V, and 1.9537 V at a 1.25 ps step. Two nodes of the clock generator went 50 mV or more past a rail there, at three edges of the cycle.

| Node | Excess | Devices at or over 1.95 V |
|---|---|---|
| trk_stage2, as trk_stage1 rises | 53 mV above vdd | Mtrk2n drain to source and the trk output stage's gates to trk, 1.9533 and 1.9524 V |
| trk_stage2, as trk_stage1 falls | 50 mV below vss | Mtrk2p drain to source, 1.9500 V |
| hold_stack, as clk rises | 56 mV above vdd | Mholdpb gate to source, 1.9517 V, with its gate track_return 4 mV above vss |

trk_stage1 rises from 0 to 1.2 V in about 60 ps. The NAND's pfet is fully on long before trke_drive falls below the threshold of the NAND's nfet, so the node takes off at full strength once the nfet lets go. The overlap of Mtrk2n and Mtrk2p throws charge on trk_stage2 in that time, and the weakening pfet returns it over more than 100 ps. The excess is therefore set by charge sharing against the node's own capacitance, and a slower trk_stage1 lowers it only a little. hold_stack takes the raw clock edge through Mholdpa's overlap in the same way.

Each attempt was a copy of the project with the change made in circuits/clkgen.spice and layout/clkgen.tcl, run as `make layout && signoff sim signoff/musth.toml stress_resolved --corner ss_cold --at vdd=1.9`. The lead and gaps were read in the macro, with all four blocks extracted, by a trial deck that is not committed and takes the clkgen block bench's measures and its S1 gate margin.

| Attempt | Result at ss, -40 C, 1.9 V | Cause |
|---|---|---|
| 1. a MIM load on trk_stage1, 2 um (8 fF) and 1.5 um | trk_stage2 49 mV above vdd and 38 mV below vss with 2 um, 50 and 41 mV with 1.5 um. 1.9517 V on Mholdpb with both, and 1.9501 V on Mtrk2n with 1.5 um | trk_stage1 rose at 15 V/ns in place of 22 V/ns, but the pfet returns the charge in neither time. hold_stack was not touched. |
| 2. the trk NAND narrowed, pfet 2.5 um (was 4) and both nfets 2 um (was 3) | trk_stage2 50 and 43 mV past the rails, trke_drive 51 mV above vdd, 1.9517 V on Mholdpb and 1.9506 V on the trke driver | the narrower NAND gates leave trke_drive lighter, so track's rising edge kicks it further |
| 3. a MIM load on trk_stage2 of 2.4, 2.9 and 3.4 um, with Chold_stack at 2.6, 2.4 and 2.8 um (was 2 um) | met in all three, 1.9493 V on Mclockn, as before the change. trk_stage2 41 and 42 mV, 37 and 39 mV, 34 and 36 mV past the rails, hold_stack 48, 51 and 46 mV above vdd. The trke lead at ss, -40 C, 1.7 V in the macro 0.508, 0.530 and 0.555 ns, against 0.446 ns | the load divides the overlap charge on both edges of trk_stage2, and slows trk's falling edge, which lengthens the lead |

We kept Ctrk_stage2 at 2.9 um (17 fF), whose 37 mV leaves room at every corner, and Chold_stack at 2.6 um. The stress_resolved bench then gives the figures below, from `signoff sim signoff/musth.toml stress_resolved stress --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=1.7,1.9 -j 8` and the same at `--corner tt` for 1.8 V. At ss, -40 C, 1.9 V a run at a 1.25 ps step gave 1.9493 V again, so the figure has settled.

| Corner | vdd (V) | Before (V) | After (V) | Stress bench after (V) |
|---|---|---|---|---|
| tt, 27 C | 1.7 | 1.7491 | 1.7472 | 1.7422 |
| tt, 27 C | 1.8 | not run | 1.8467 | 1.8426 |
| tt, 27 C | 1.9 | 1.9486 | 1.9462 | 1.9413 |
| ss, -40 C | 1.7 | 1.7543 | 1.7530 | 1.7500 |
| ss, -40 C | 1.9 | 1.9533 | 1.9493 | 1.9472 |
| ss, 85 C | 1.7 | 1.7483 | 1.7463 | 1.7422 |
| ss, 85 C | 1.9 | 1.9488 | 1.9458 | 1.9419 |
| ff, -40 C | 1.7 | 1.7494 | 1.7483 | 1.7449 |
| ff, -40 C | 1.9 | 1.9479 | 1.9466 | 1.9442 |
| ff, 85 C | 1.7 | 1.7431 | 1.7429 | 1.7382 |
| ff, 85 C | 1.9 | 1.9419 | 1.9419 | 1.9395 |

At ss, -40 C, 1.9 V the figure is now set by clock3 as clk rises, by hold_return1 as hld rises and by trke_drive as track rises, each about 49 mV above vdd, nodes that this change did not touch. The margin there is 0.7 mV.

The clock generator alone (`signoff run signoff/clkgen.toml`) gives a smallest gap of 0.266 ns at ff, -40 C, against 0.236 ns before, and the trke lead at ss, -40 C, 1.7 V grew from 0.412 to 0.490 ns. In the macro the S1 gate is low 0.162 ns before hld rises at ff, 85 C, 1.9 V, against 0.163 ns before, and 0.174 ns at ff, -40 C, against 0.176 ns. The sampling instant did not move, since trke's path is unchanged. Start-up on the stress bench is 4 cycles at each of the five corners, as before, and 5 cycles at tt, 1.7 V, ss, 85 C, 1.9 V and ff, 85 C, 1.7 V, where the circuit before the change gave 5 cycles too. At tt the fourth read lies 0.990 mV from the settled output, against the 1 mV band.

## Bias

The bias block mirrors iref through a cascode to vbn and vbnc for the trim DAC and builds vbp from a 20 uA pfet diode at the followers' current density. vrst comes from a flipped voltage follower with 5 pF of decoupling, whose gate is set by a one-stage servo that compares a zero-temperature-coefficient reference tap with a small replica of the output follower.

| What failed | Cause | Fix |
|---|---|---|
| vbn stayed at zero | the mirror's input node was named vbnc, which left the iref port unconnected | iref is the cascode-gate node, and vbnc hangs off it through a small kit resistor |
| follower current 5% low (408 uA) | the diode sat at 1.07 V source-drain against 0.5 to 0.7 V at the followers' sources | a resistor inside the diode lowers its drain by about 0.4 V |
| vrst spread of 14% over corners | a current through a res_high_po resistor | an nfet diode near its zero-temperature-coefficient current, scaled by a divider |
| the follower rang at 170 MHz against 7.4 pF, then limit-cycled at 80 MHz with a two-stage servo | two poles with little damping, then a follower gate that saw only the Miller capacitor | series RC damping, and in the end a one-stage servo (below) |

### Start-up

The startup row asks for a held output within 1 mV of settled within 4 clock cycles of the supply ramp. It took three attempts, all on the stress bench, whose held outputs follow vrst and vbp one for one.

Attempt 1 was the first cut, whose vrst took 1.1 to 1.7 us because its servo gate was charged by 4 uA into 4 pF. Smaller capacitors, 8 uA in the second stage and a start-up nfet brought vrst to 206 to 331 ns, still 10 cycles at every corner.

Attempt 2 did not go into the block. A faster vbp diode cost current the budget did not have. A servo fast enough to slew in time rang after a start-up booster, reacted to the switched load within each cycle, or drew over 100 uA. A replica output stage kept the ripple out of the loop but left vrst 15 to 20 mV off.

Attempt 3 met the row, with 2 or 3 cycles at the five corners. Its faults and fixes:

| What failed | Cause | Fix |
|---|---|---|
| vrst overshot by 0.2 V | the servo sensed vrst, which lags its gate while 7.4 pF charges, so the gate ran past its target | the servo senses a replica of the follower, drives the gate from one stage, and 0.18 pF from the gate to vdd starts it near its final value |
| vbp took over 100 ns to come down | the ramp carries vbp up with vdd, and the 10 uA sink slews it slowly | a 20 uA diode, and a start-up pull-down that lets go before vbp reaches its final value |
| the reference tap settled only as fast as vbp | the 10/16 um reference diode was slow | a 2.5/4 um diode, and vbp landing near its final value |
| the damping RC held vrst off for five to seven cycles | its 21 ns time constant took current from the follower while it charged | 0.24 pF, a 4 ns time constant |
| vbn settled slowly | capacitors on vbn and vbnc sat on the mirror's high-impedance node | removed |
| the DAC's bit inverters reached 1.99 V | a strong vbp pull-down made vbp overshoot 120 mV, and the followers started hard | a weaker pull-down and a faster detector, which leaves the bit inverters at 1.93 V |
| the block bench hid the slow start | its follower drains sat at their final voltage from t = 0 | they now rise with the supply |

The block bench (`benches/blocks/bias.sp`) gives vrst of 0.438 to 0.461 V over the five corners and both crossings, recovery after the plates reconnect within 10.5 ns of the 11.5 ns track phase, follower current 417 to 436 uA, DAC current 99.5 to 101.1 uA and at most 97.4 uA in all, against 100 uA. Supply ramps of 1 ns, 5 ns and 1 us reach the same steady state. vrst rests on a W = 2 replica nfet, so mismatch adds a few mV of spread that the corner runs do not show, and the 0.18 pF gate capacitor couples supply noise above about 40 MHz into vrst as common mode.

### Stability

Both loops of the block have a bench of their own, `benches/stability.sp`. It holds the clock, low in a first run and high in a second, so that each loop sits in its steady state. A running clock reconnects the right plates to vrst every 25 ns and moves vrst by millivolts, which would bury a step response of a fraction of a millivolt. The two runs give vrst both of its loads, 5 pF alone in hold and the two right plates through S2 in track. In each run a bench current source draws 1 uA from vrst (5% of the follower's 20 uA) from 100 ns to 200 ns, and another puts 0.2 uA (5% of the gate source's 4 uA) into the servo's output, xdut.xbias.gate, from 300 ns to 400 ns. Every edge takes 0.2 ns. The deck writes the 100 ns after each edge to its own file, and `musth/stability.py` measures each record.

The measurement takes the settled value as the time-weighted mean of the last quarter of the record. The initial excursion is on the side where the response first reaches half of its largest deviation from that value, and the excursion past is the largest deviation on the other side from then on. The figure is 100 times past over initial. An excursion within the spread of the last quarter counts as settled, and a record whose last quarter spreads by more than 5% of the initial excursion is refused as not settled. The same rule serves the gate step, which moves from one level to another, and the load step, which dips and returns close to where it started.

The run `signoff sim signoff/musth.toml stability --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` gives these figures, the worst of the rising and falling edge in each case.

| Corner | vrst, clock held in hold (%) | vrst, clock held in track (%) | Servo (%) | vrst before the steps (V) |
|---|---|---|---|---|
| tt | 3.40 | 9.15 | 0 | 0.4501 |
| ss_cold | 0.84 | 0.99 | 0 | 0.4598 |
| ss_hot | 2.30 | 7.27 | 0 | 0.4563 |
| ff_cold | 4.91 | 11.32 | 0.24 | 0.4466 |
| ff_hot | 4.14 | 10.40 | 0 | 0.4396 |

The row asks for at most 20%, and the worst is 11.32% at ff_cold in track, so the loops were left as they are. In hold, where a hand estimate gave about 40 degrees of phase margin, the load step comes back past its settled value by at most 4.9%. It rings most in track, where the right plates hang on vrst through S2, and least at ss_cold. The servo settles without overshoot, 5 to 9 mV after its 0.2 uA step, except for a 0.24% bump at ff_cold in track. The load step dips vrst by 0.22 to 0.32 mV, so the figure rests on tens of microvolts. The same deck run by hand at ff_cold with the load step at 0.5 uA and at 2 uA gave 11.26% and 11.50%, and with 1 ns edges 11.34%. With reltol = 1e-6 in place of 1e-4 no point of the records moved by more than 0.04 uV. The response is linear and resolved.

In hold the operating point leaves the right plates near 0 V instead of vrst minus the held input. S2 is off then, so this does not load vrst. At ff_hot vrst sits at 0.4396 V with the clock held, 0.4 mV under the 0.44 V that the block aims for. That is the block's level before this bench, and no change here moved it.

### Reset level under mismatch

The rows source_margin_mismatch and right_plate_mismatch take ten mismatch samples at ss_cold, where the followers' current sources have the least room. The held right plates and the follower outputs sit one for one on vrst, so every millivolt that mismatch adds to vrst comes off the source margin. Before this work, `signoff sim signoff/musth.toml hold --corner ss_cold --samples 10` gave a source margin of 118.6 to 186.7 mV (sigma 19.8 mV), against 132.7 mV for the nominal part, and a lowest right plate of 0.279 to 0.347 V (sigma 20 mV).

To find the terms we took the operating point of the bias block alone at ss, -40 C and 1.7 V, put a 1 mV source in series with the gate of each device in turn, and multiplied each shift of vrst by the kit's threshold sigma for that device (3.36 mV um for nfet_01v8 with the kit's small-size factors, 5.86 mV um for pfet_01v8, 10.9 mV um for pfet_01v8_lvt). The terms add up to 18.0 mV, close to the spread of the samples. The largest were not the pair or the replica.

| Device | Before | vrst per mV before | sigma on vrst before (mV) | Now | sigma on vrst now (mV) |
|---|---|---|---|---|---|
| Mtail | 2/0.5 | 1.59 | 9.3 | 6/1 | 3.9 |
| Mref_diode | 1/1 | 2.04 | 9.2 | 2/1 | 6.1 |
| Mgate_source | 4/0.5 | 1.60 | 6.6 | 12/1 | 2.8 |
| Mref, Msense (lvt), each | 4/1 | 0.98 | 5.3 | 8/1 | 3.7 |
| Mgate_sink | 4/1 | 2.04 | 3.8 | 8/1 | 2.8 |
| Mztc_source | 10/0.5 | 1.34 | 3.5 | 10/0.5 | 3.7 |
| Mpredict | 2/0.5 | 0.81 | 3.5 | 4/1 | 1.5 |
| Mpredict_sink | 2/1 | 0.70 | 2.0 | 1/3 | 0.8 |
| Min | 20/1 | 1.68 | 1.3 | 10/3 | 0.5 |
| all devices | | | 18.0 | | 10.9 |

The servo's gate balances a fixed current from vbp against four times the current of the reference side of the pair. An error in the tail, the gate's source, the reference diode or the gate's sink upsets that balance, and the pair can only answer with its own gm, which at 1.3 uA a side is close to theirs. So each of them moves vrst 1.6 to 2.2 times its own threshold error. The tail and the gate's source now run at L = 1. At the same W/L an L = 2 tail carried 1.3 uA instead of 2.9 uA from the L = 0.5 vbp diode, so L = 1 takes three times the width for the same current. The pair is twice as wide, and so are the diodes and the sink. The replica runs at the output follower's current per square with four times its old area. Its threshold sits 28 mV below the follower's at every corner (within 1.5 mV), so the divider moved from 207/223 to 193/237 um. The L = 3 mirror of the trim DAC work below lowered Mpredict_sink and Min. The gate capacitors grew by half (0.27 pF to vdd, 0.074 pF to ground), which keeps the servo's crossing well below the pole of the larger mirror.

The start-up row bounds the servo's devices. During the supply ramp vbp, the tail and the gate's source come up together, and half of the tail then has to charge the mirror's gates while the gate's source already lifts the gate. A larger mirror or a wider pair makes that phase longer and the gate overshoots. The attempts that did not go into the block:

| What failed | Cause | Run |
|---|---|---|
| Tail and gate's source L = 1, pair 16/1, diodes 2/2, sink 8/2: servo overshoot 19.8 to 50.1%, start-up 6 to 8 cycles | the mirror's pole came down to the servo's crossing, and the mirror's gates took 20 ns to charge while the gate rose 0.25 V past its final value | `signoff sim signoff/musth.toml stability --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`, and `stress` at the same corners |
| Tail 18/2 and gate's source 36/2: 1.952 V on the bootstrap's M8 and M4 at ff_hot | 102 um2 more gate on vbp slowed vbp, the follower outputs rose during the first hold, and the floating right plates rose with them to 1.39 V | `signoff sim signoff/musth.toml stress --corner ff_hot` |
| Diodes 1/2 and sink 4/2, with the present gate capacitors: start-up 5 cycles at ss_hot and ff_hot | the mirror's gates charged too slowly, as above | `signoff sim signoff/musth.toml stress --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` |
| Pair 16/1 with the present gate capacitors: start-up 5 cycles at tt, ss_hot and ff_hot | more capacitance on the tail and on the replica's output | the same stress run |
| A 20 fF capacitor from vdd to the mirror's gates, to charge them with the ramp: servo overshoot 17.2% at ff_cold and 18.5% at ss_cold, start-up 5 cycles at ss_hot | the capacitor lowered the mirror's pole, and the charge it gave was not right at every corner | `stability --corner ff_cold,ss_cold` and `stress --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` |
| Twice the gate capacitance with the 1/2 diodes: start-up 5 cycles at ss_cold and ss_hot, though the overshoot fell to 2% | the servo's crossing fell by half, and it settled more slowly from the gate's overshoot | `stress --corner ss_hot,ss_cold` and `stability --corner ff_cold,ss_hot` |
| A 50 kohm delay in the gate of the gate's source: start-up 5 to 7 cycles | the source lagged the sink by the delay, so the gate settled later instead of sooner | the same stress run |
| The gate's source as a mirror of the sense side, so the tail drops out: 10.3 mV sigma, but overshoot 19.2% at ff_hot and start-up 5 cycles at ss_cold and ss_hot | two more poles in the sense path | `stability` and `stress` at the five corners |
| A lower kick, 0.22 pF to vdd and 0.12 pF to ground: start-up 5 cycles at ss_hot | the gate started further below its final value at ss_hot | `stress --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` |

The figures of the block as it stands:

| Figure | Before | Now | Run |
|---|---|---|---|
| source margin, nominal part at ss_cold | 132.7 mV | 136.0 mV | `signoff sim signoff/musth.toml hold --corner ss_cold --samples 10` |
| source margin, ten samples at ss_cold | 118.6 to 186.7 mV, sigma 19.8 mV | 123.1 to 173.6 mV, sigma 14.9 mV, least at sample 8 | the same run |
| lowest right plate, ten samples | 0.279 to 0.347 V, sigma 20 mV | 0.296 to 0.342 V, sigma 14.1 mV | the same run |
| vrst with the clock held | 0.4396 to 0.4598 V | 0.4411 to 0.4584 V | `signoff sim signoff/musth.toml stability --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` |
| largest overshoot | 11.35% at ff_cold | 7.1% at ff_cold | the same run |
| start-up | 3 cycles at every corner | 3 at tt, 4 at the other corners | `signoff sim signoff/musth.toml stress --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` |
| largest device voltage | 1.9485 V at ff_cold | 1.9495 V at ff_cold, in the clock generator's xmlaten at 26.5 ns | the same run |
| block current | 95.3 to 95.7 uA at tt, 97.4 uA at most | 93.2 to 96.0 uA over the five corners | `benches/blocks/bias.sp` with its `.lib` line replaced by the sign-off header of each corner |
| recovery after the plates reconnect | within 10.5 ns | within 10.4 ns | the same block runs |
| SFDR at ss_cold | 76.57 dBc | 75.17 dBc | `signoff sim signoff/musth.toml sfdr --corner ss_cold,ff_hot`, 89.33 dBc at ff_hot |
| track bandwidth at ss_hot | 615.5 MHz | 619.1 MHz | `signoff sim signoff/musth.toml trackbw --corner ss_hot` |

Start-up now takes four cycles at four corners, the limit of the row. At the fourth read the held outputs are within 0.47 mV of settled at every corner, so the row holds with about half of its 1 mV band. vrst's estimate of 10.9 mV sigma is still the largest part of the margin's spread. The reference diode and the gate's sink (6.1 and 2.8 mV), the pair (3.7 and 3.8 mV), the tail (3.9 mV) and Mztc_source (3.7 mV) are what is left, and the first two cannot grow without slowing start-up.

### Drawn block

The bias block is drawn by `layout/bias.tcl` and signed off alone by `signoff/bias.toml`. Drawn, it needed two circuit changes and one schematic correction, which this section records with the runs that showed them. The macro figures were taken on a scratch copy of signoff/musth.toml that lists the drawn block (`signoff/trial_bias.toml`, since deleted), with the clock generator and the trim DAC still schematic.

#### Start-up with the drawn servo

The first drawing took start-up from 4 to 5 cycles at ss_hot. In `signoff sim signoff/trial_bias.toml stress --corner ss_hot` the held outputs were still 4.7 mV from settled at the fourth read, against 0.67 mV in `signoff sim signoff/musth.toml stress --corner ss_hot` with the schematic block, run at the same time. The servo's gate ran 0.21 V past its final value at 50 ns, against 0.11 V with the schematic.

To find the cause we ran ngspice on copies of the ss_hot stress deck that signoff had written, with the extracted bias subcircuit swapped in and the extracted wiring capacitors of some nets taken out. The post script `musth.stress` then read the held outputs.

| Wiring capacitors taken out | Held outputs at the fourth read (mV) |
|---|---|
| none (the first drawing) | 4.7 |
| all of the block's | 0.25 |
| tail and predict | 0.08 |
| ref_drain and sense_drain | 0.69 |
| those four nets to vss and vdd only | 0.73 |
| those four nets to one another only | 1.96 |
| tap and ztc | 3.6 |
| gate | 7.7 |
| vbn, vbp or vrst alone | 4.3 to 4.8 |

So the start-up rests on the servo's inner nodes. The drawn tail carries 28 fF of wiring, of which about 10 fF is the four n-wells of the pair, and the mirror node ref_drain 20 fF, the sense side 14 fF and the replica's output 10 fF. A wider pair or a larger mirror had already made start-up take five cycles (see "Reset level under mismatch"), and the drawn wiring does the same.

| Attempt | Held outputs at the fourth read, ss_hot (mV) | Run |
|---|---|---|
| Mvbp_detect_sink and Mpredict_sink moved beside the devices they feed, which cut the detector node from 15.1 fF to 9.2 fF | 4.98 | ngspice on the swapped deck |
| detector lane moved next to the lower band, 7.5 fF | 4.93 | the same |
| Cgate 0, 2.5, 5, 6.1 and 8 um a side | 8.5, 6.7, 3.2, 1.7 and 2.4 | the same, on the first drawing |
| Mkick at L = 1.25 and 1.5 | 4.9 and 4.3 | the same |
| tail and gate source at 1.5 times their width | 2.2 | the same |
| the same with Cgate at 6.1 um | 0.43, but 1.58 at tt and 1.19 at ss_cold (5 cycles) | the same, and `stress --corner ss_cold,tt` on the trial configuration |
| tail and gate source at twice their width, Cgate 6.1 um | 0.01 at tt, 3.24 at ss_hot | ngspice on the swapped decks |
| tail and gate source at twice their width, Cgate 8 um | 0.87 at tt, 0.68 at ss_cold, 0.53 at ss_hot | the same |

The block keeps the last of these. The tail is 12/1 in four fingers (5.8 uA), the gate's source 24/1 in eight, and Cgate 8 x 8 um (0.13 pF). The mismatch table under "Reset level under mismatch" gives the sizes before the block was drawn, the tail at 6/1 and the gate's source at 12/1. With the larger tail the 0.035 pF to ground that the extracted core had needed is too little, since the gate now runs past its final value while the inner nodes charge. Before the bias block was drawn, 0.074 pF to ground had left the held outputs of the extracted core 1.01 mV from settled at the fourth read at ss_hot, which is why that capacitor had been lightened to 0.035 pF.

#### The gate's sink and the finger model

Drawn, the extracted vrst sat 10 mV above the schematic's at both ss corners and 10 to 11 mV below it at both ff corners, and matched it at tt. The cause was the sink Mgate_sink. The schematic wrote it as one device with W = 8 and nf = 8, and the extraction gives eight single-finger devices. At the same bias, ngspice gives the nf = 8 device 4.56 uA against 4.98 uA for eight W = 1 devices (ff, -40 C). Swapping that one device between the two forms in an operating point of the block alone moved vrst by -10.1 mV at ff_cold and +9.0 mV at ss_cold. The schematic now repeats the sink as eight W = 1 devices, as drawn, so that schematic and layout agree at every corner. The review had tuned the split diodes against the nf = 8 form, so the sink now copies the diodes four to one exactly, and vrst spreads from 0.436 V to 0.464 V over the corners instead of 0.445 V to 0.453 V.

#### Other faults met while drawing

| What failed | Cause | Fix |
|---|---|---|
| 55 metal1 spacing errors of 0.135 um under narrow multi-finger devices | the gate strip of draw.tcl sits at the inner edge of the gate contacts, and a narrow device's diffusion lies 0.025 um off where `mos` expects it | the bias script's own `gate_strip`, held 0.05 um back from that edge and grown outwards |
| LVS at the 1% edge for the input cascodes | the generator draws a 5/11 um finger as 0.45 um | the schematic takes the drawn 4.95 um, and 9.96 um for the 0.83 um fingers of Min and Mvbp_sink |
| the noise bench's operating point failed, with a singular matrix at two divider nodes | the dummy segments' heads were strapped to each other but not to the guard ring, so they floated. LVS drops a shorted dummy and could not see it | the strap runs on to the ring |

#### The macro's rows with the bias block drawn

The figures below come from a copy of signoff/musth.toml that lists all four blocks as drawn, so every block is simulated from its extraction. The earlier runs above had the clock generator and the trim DAC as schematics.

| Row | Figure | Limit | Run |
|---|---|---|---|
| startup | 4 cycles at all five corners; held outputs 0.97, 0.73, 0.96, 0.08 and 0.68 mV from settled at the fourth read at tt, ss_cold, ss_hot, ff_cold and ff_hot | at most 4 | `stress --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` |
| stress, stress_crossing | 1.9455 V at ff_cold, and 1.9481 V at ss_cold and 1.9 V | at most 1.95 V | the same run |
| stability | 12.83% at ff_cold (servo), 9.95% on vrst | at most 20% | `stability --corner ff_cold` |
| right_plate, source_margin | 0.3366 V and 133.5 mV | at least 0.15 V and 100 mV | `hold --corner ss_cold --samples 10 -j 2` |
| right_plate_mismatch, source_margin_mismatch | 0.3216 V (sample 5) and 113.9 mV (sample 9) | at least 0.15 V and 100 mV | the same run |
| noise | 169.9 uV | at most 200 uV | `noise --corner ff_cold` |

With the schematic bias block these rows stood at 4 cycles, 10.2%, 0.323 V and 129.5 mV under mismatch, and 173 uV.

Start-up holds at every corner, but at tt and ss_hot the held outputs are within 0.05 mV of the 1 mV band at the fourth read. The source margin fell by 16 mV under mismatch and by 2.5 mV on the nominal part (from 136.0 mV), and the drawn vrst at ss_cold sits 10 mV above the former schematic's.

## Trim DAC

The DAC sinks current from both follower outputs through six binary-weighted cascoded sinks at vbn and vbnc. Each bit steers its current to voutp when set and to voutn when clear, so a higher code lowers voutp minus voutn. The sinks copy the bias block's input mirror at 2 uA per um of width, with L = 3 um, in fingers of one unit each.

| What failed | Cause | Fix |
|---|---|---|
| the trim range at ss_cold was 20.56 mV, under the 22 mV that leaves 10% for a rise of follower gm (`signoff sim signoff/musth.toml trimrange --corner ss_cold`) | the range is the DAC current over the followers' gm, and gm is highest against the DAC at ss, -40 C. The down range covers 31 units from mid code and the up range 32, so the down range is the smaller. | units of 1.8 um and 1.8 uA in place of 1.6, a full scale of 113.4 uA in place of 100.8 uA |

The range grows faster than the current, by 19% at ss_cold for 12.5% more current, since the followers' gm falls as the DAC takes more of their current. Units of 1.9 um gave 26.4 mV at ss_cold but raised the noise at ff, 85 C to 195.9 uV and the LSB to 0.99 mV, so we kept 1.8 um. The range of each corner, from `signoff sim signoff/musth.toml trimrange --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` before and after the change:

| Corner | 1.6 uA units (mV) | 1.8 uA units (mV) |
|---|---|---|
| tt | 24.98 | 28.83 |
| ss_cold | 20.56 | 24.39 |
| ss_hot | 27.04 | 30.94 |
| ff_cold | 21.63 | 25.33 |
| ff_hot | 28.80 | 32.67 |

The row trim_range_mismatch takes ten mismatch samples at ss_cold, where the range is smallest. `signoff sim signoff/musth.toml trimrange --corner ss_cold --samples 10` gives 23.52 to 25.30 mV, against at least 20 mV.

The DAC takes its current from the followers, so the supply current does not change, and the bias block sees 12.6 um more gate width on each of vbn and vbnc. At mid code each follower now keeps about 373 uA of its 430 uA. The other figures, before and after the change:

| Figure | 1.6 uA units | 1.8 uA units | Run |
|---|---|---|---|
| LSB at typical, differential output per code | 0.81 mV | 0.93 mV | trimrange, tt |
| offset after trim, three samples at typical | 0.23 to 0.43 mV | 0.28 to 0.53 mV | `signoff sim signoff/musth.toml trim --corner tt --samples 3` |
| offset after trim, ten samples at ss_cold, tt and ff_hot | | 0.08 to 0.62 mV | `signoff sim signoff/musth.toml trim` |
| current-source margin at ss_cold | 132.91 mV | 132.84 mV | `signoff sim signoff/musth.toml hold --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` |
| held gain at ss_cold | 0.9293 | 0.9292 | the same hold run, 0.911 to 0.929 over the five corners after |
| power at typical | 1.862 mW | 1.862 mW | `signoff sim signoff/musth.toml sfdr --corner tt` |
| noise at ff, 85 C | 193.1 uV | 195.0 uV | `signoff sim signoff/musth.toml noise --corner ff_cold`, of which the DAC 70.7 and 75.0 uV |
| largest device voltage at ff_cold | 1.9483 V | 1.9488 V | `signoff sim signoff/musth.toml stress --corner ff_cold`, in the clock generator during start-up |
| start-up | | 3 cycles at every corner | stress, five corners |
| DAC current and bias block current at typical | | 114.3 uA and 95.3 to 95.7 uA | `ngspice -b bias.sp` in benches/blocks |

The noise row keeps 5 uV of its 200 uV, the least margin among the rows that this change moves. The steering pairs were not resized. At 0.14 um per uA they drop at most 30 mV at 0.65 V out, from the block bench run by hand at code 63 with the ss section at -40 C and 1.7 V. At typical `benches/blocks/trimdac.sp` gives 113.5 uA in all, with every sink within 0.054% of its current at 1.0 V from 0.65 to 1.6 V out.

### Hold noise

After the full scale went to 113.4 uA, `signoff sim signoff/musth.toml noise --corner ff_cold` gave 195.0 uV, 75.0 uV of it from the DAC. Nearly all of the DAC's part is thermal noise of the sinks and cascodes at high frequency, not flicker noise. The sinks now use units of 0.9/3 um, which run near 0.22 V of saturation voltage, and the cascodes units of 0.45/0.5 um. At ff, 85 C the MSB sink's gm is 430 uS against 843 uS for the old 1.8/1 unit, from the block bench with the ff header. Everything that copies vbn moved with the sinks, so the mirror ratios stay exact: Min and Mvbp_sink are 10/3 um, Mpredict_sink 1/3 um and Mvbp_detect_sink 0.6/3 um (1.2 to 1.4 uA), and the bias cascodes 5/0.5 um. The lift resistor went from L = 14 to L = 17, which keeps Min's drain at least 80 mV above its saturation voltage at every corner. The block bench, `benches/blocks/trimdac.sp`, has the same units and lift.

| Step | DAC (uV) | Noise at ff, 85 C (uV) | What it showed |
|---|---|---|---|
| before | 75.0 | 195.0 | |
| sinks 1.8/2 um | 71.9 | 193.6 | at the same width the unit's gm fell by little |
| sinks 0.9/2 um | 66.1 | 191.5 | the cascodes now gave 37 uV, since above a few hundred MHz the sink drain's capacitance passes their channel noise |
| cascodes at L = 1 | 74.2 | 194.5 | failed, twice the capacitance passed more of the cascodes' noise than their lower gm saved |
| cascodes 0.9/0.5 um | 62.3 | 190.8 | |
| cascodes 0.45/0.5 um | 59.1 | 190.1 | |
| sinks 0.9/3 um | 55.6 | 189.0 | |
| lift at L = 17 | 56.5 | 189.3 | the design as it stands |
| sinks 0.9/4 um | 53.1 | 188.3 | failed, start-up took 5 cycles at ss_hot because vbn carried more gate (`signoff sim signoff/musth.toml stress --corner ss_cold,ss_hot`) |

Each step was run with `signoff sim signoff/musth.toml noise --corner ff_cold`, which runs at 85 C. ff_cold and ff_hot give the same figure there, since both are ff at 1.9 V. The first bias cascodes at 5 um in 12 fingers fell under the kit's least width of 0.42 um and ngspice found no model, so they have 11 fingers. Of the 56.5 uV the sinks give 48.0, the cascodes 28.1 and the steering pairs 9.4 uV.

The other figures after the change:

| Figure | Value | Run |
|---|---|---|
| noise at ff, 85 C | 189.3 uV | `signoff sim signoff/musth.toml noise --corner ff_cold,ff_hot` |
| trim range | 23.91 mV at ss_cold to 32.37 mV at ff_hot (24.39 mV at ss_cold before) | `signoff sim signoff/musth.toml trimrange --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` |
| trim range, ten samples at ss_cold | 23.02 to 24.91 mV | `signoff sim signoff/musth.toml trimrange --corner ss_cold --samples 10` |
| offset after trim, three samples at typical | 0.37 to 0.52 mV | `signoff sim signoff/musth.toml trim --corner tt --samples 3` |
| power at typical | 1.859 mW | `signoff sim signoff/musth.toml sfdr --corner tt`, with 87.9 dBc SFDR |
| output at which the DAC loses 1% of its current | 0.30 to 0.42 V, the highest at ss_hot, against 0.65 V at the lowest output | `benches/blocks/trimdac.sp` with the sign-off header of each corner |
| sink current from 0.65 to 1.6 V out, against 1.0 V | within 0.023% (ss_cold) to 0.096% (ff_hot) | the same block runs |
| DNL | at most 0.18 LSB, at ff_cold | the same block runs |

### Drawn block

The DAC is drawn by `layout/trimdac.tcl` (see doc/layout.md). `make trimdac && signoff run signoff/trimdac.toml` ends SIGNOFF PASS, with no DRC error in the KLayout deck or Magic's full rules, an LVS match, the planted fault caught and trimdac_function met at all five corners on the extracted block.

The row's bench, `benches/trimdac.sp`, biases the extracted DAC from the bias block's schematic with 20 uA of reference and holds both outputs at 1.07 V, the held common mode that the hold bench gives at typical (1.072 V at full scale of both signs). One DC sweep steps the code through all 64 values, each bit from a source at 0 or vdd through 50 ohm, and writes the differential output current at each code. `musth/dnl.py` reads that table and prints the largest magnitude of the step error against the average step, which is the end-to-end change over 63 steps, so the DAC's falling sense gives the same figure as a rising ramp. A run takes a few seconds at each corner.

| Corner | dnl_lsb, extracted (LSB) | dnl_lsb, schematic (LSB) | LSB current, extracted (uA) |
|---|---|---|---|
| tt | 0.0003 | | 3.603 |
| ss_cold | 0.0004 | 0.2638 | 3.476 |
| ss_hot | 0.0005 | | 3.512 |
| ff_cold | 0.0002 | | 3.736 |
| ff_hot | 0.0001 | 0.2260 | 3.717 |

The schematic columns come from `signoff sim signoff/trimdac.toml trimdac --corner ss_cold --schematic` and the same at ff_hot. Before the segments were written in, the schematic's one instance per bit gave 0.1727 LSB at ss_cold and 0.1489 LSB at ff_hot. The kit scales its corner shift of threshold with the width of each instance, so wide instances move against narrow ones. Magic extracts every finger as its own 0.9 um device, so all units move alike and the extracted DAC has no such error. The same effect makes each extracted unit 3.3% weaker at ss, -40 C than the schematic's, since at ss a narrow device loses more current than a wide one.

The layout review's two findings on the DAC (doc/design_review.rst) were taken up before drawing. Each column keeps its own foot, and the schematic names the feet foot5a to foot5d, foot4a to foot4d, foot3a, foot3b, foot2a and foot2b, since netgen cannot merge four series stacks into the one that a shared foot would make. The two end dummies have every terminal on vss and are written into the schematic, since netgen counts them.

| What failed | Cause | Fix |
|---|---|---|
| metal1 spacing (met1.2) at every foot stripe of the cascodes and at the sinks' bottom gate strips, in Magic's full DRC of a trial cell with one column of each width | with gates of 0.5 and 3 um, the strip that `gatestrip` paints lies under 0.14 um from the stripes' metal1 | `long_gate_strip` paints the strip 0.07 um further out |
| metal1 spacing at the gate leg of every even-fingered column, same trial | the leg left the strip at the device's centre, which for an even finger count lies between two fingers' contacts, 0.115 um from each | `centre_finger` puts the leg over the finger next to the centre |
| a cascode finger of 0.45 um holds only one metal2 bar, since two pads of 0.38 um with 0.14 um between them do not both fit on the stripe next to the top gate strip | the unit's width | the drain stripes take the steer bar on the device, and the source stripes reach a foot bar below the ring by metal1 legs |

The first full drawing then passed DRC, LVS and the row at all five corners in one run.

The macro's rows that the DAC bears on, run on a copy of signoff/musth.toml with the trim DAC's layout added and the clock generator and bias block still schematic:

| Row | Run | Drawn DAC | Schematic DAC |
|---|---|---|---|
| trim_range | `signoff sim signoff/trial_trimdac.toml trimrange --corner ss_cold` | 23.14 mV | 23.92 mV |
| trim_range_mismatch | the same run, which also takes the ten samples at ss_cold | 21.92 to 24.03 mV | 22.69 to 25.24 mV |
| trim_range at tt | `signoff sim signoff/trial_trimdac.toml trimrange --corner tt` | 28.67 mV | |
| noise | `signoff sim signoff/trial_trimdac.toml noise --corner ff_cold` (85 C) | 170.1 uV | 173 uV |
| offset_trimmed | `signoff sim signoff/trial_trimdac.toml trim --corner tt --samples 2` | 0.29 and 0.66 mV | |
| startup | `signoff sim signoff/trial_trimdac.toml stress --corner ss_hot`, and at ff_hot | 4 cycles at both | 4 cycles at both |
| stress_crossing | the same runs, at 1.9 V | 1.9399 V at ss_hot, 1.942 V at ff_hot | |

The schematic DAC's trim ranges are from `signoff sim signoff/musth.toml trimrange --corner ss_cold` in the same work tree, and its noise and start-up figures are those recorded before the DAC was drawn. The range falls by 0.78 mV at ss_cold with the DAC drawn, about the 3.3% by which each extracted unit is weaker there, and the worst of the ten samples keeps 1.9 mV above the 20 mV limit. We also ran the start-up row, since the drawn DAC adds 118.5 fF of wiring from vbn to vss, and vbn's charging sets part of the start-up. The ss_hot and ff_hot runs, where start-up already took 4 cycles, still take 4.

The planted fault `tests/faults/trimdac_steer_exchanged.patch` gives bit 3's pair its drains in the wrong order in the layout, and LVS catches it. `tests/faults/trim_msb_to_voutp.patch` now wires the MSB's voutn drain to voutp in the layout as well as the schematic, since the macro simulates the extraction once the DAC is drawn. On a patched copy of the project with `make trimdac` run there, the trimrange bench at tt gives no range at all (-0.0001 mV, and -0.0012 to 0.0007 mV over ten samples) against 28.67 mV for the clean design.

## Crossings

The supply crossings are rows of their own. stress_crossing runs the stress bench at 1.7 V and 1.9 V at every corner, and the whole sign-off run of the README gives 1.9459 V at its worst, at ss, -40 C, 1.9 V. The other crossings were run once, outside CI, with a scratch configuration that is not committed. It lists the same cells with the extracted core, and four corners: ss, -40 C, 1.9 V with resistors and capacitors high; ff, 85 C, 1.7 V with them low; ss, 85 C, 1.7 V with them low; and ff, -40 C, 1.9 V with them high. Each block ran its shortest bench there, the block benches as copies without their own `.temp` and `.param vdd` lines, since the sign-off sets both. No block stopped working and no row was missed, so no new row was added.

| Bench | ss, -40 C, 1.9 V, RC high | ff, 85 C, 1.7 V, RC low | ss, 85 C, 1.7 V, RC low | ff, -40 C, 1.9 V, RC high |
|---|---|---|---|---|
| hold: gain, lowest right plate (V), current-source margin (mV) | 0.913, 0.349, 318 | 0.885, 0.333, 479 | 0.890, 0.338, 301 | 0.908, 0.328, 512 |
| stress: largest device voltage (V), start-up (cycles) | 1.9436, 4 | 1.7422, 4 | 1.7482, 3 | 1.9377, 3 |
| clock generator: trke lead, hld gap after trk, trk gap after hld, S1 gate low before hld (ns) | 0.339, 0.502, 0.509, 0.151 | 0.286, 0.383, 0.411, 0.078 | 0.366, 0.516, 0.550, 0.135 | 0.264, 0.374, 0.382, 0.090 |
| bias: mean vrst (V), recovery (ns), block current (uA) | 0.456, 9.9, 95.9 | 0.439, 9.7, 93.7 | 0.450, 10.1, 92.9 | 0.446, 9.3, 97.0 |
| trim DAC: full scale (uA), largest DNL (LSB), lowest headroom (V) | 113.9, 0.17, 0.33 | 113.0, 0.15, 0.38 | 113.8, 0.15, 0.41 | 112.9, 0.18, 0.33 |
| bootstrap: R(S1) at 0.6 V (ohm), even part (ohm), change over 0.4 to 0.8 V (ohm), boost (V) | 40.4, -0.06, 2.7, 1.66 | 65.9, -0.11, 4.6, 1.42 | 70.3, -0.03, 6.4, 1.43 | 30.4, -0.03, 1.6, 1.66 |

The gate margin of 78 ps at ff, 85 C, 1.7 V is the smallest of any case. The ff, 85 C, 1.7 V mean vrst of 0.439 V sits 1 mV under the 0.44 V that the bias block aims for, which the right_plate and source_margin rows absorb with room.

## Core layout

The core is drawn by `layout/musth_core.tcl` (see doc/layout.md). `make core && signoff run signoff/musth_core.toml` ends SIGNOFF PASS: no DRC error in the KLayout deck or Magic's full rules, an LVS match, the planted fault caught, and core_function met at all five corners on the extracted core.

| Corner | Held gain of the extracted core (V/V) |
|---|---|
| tt | 0.8989 |
| ss_cold | 0.9097 |
| ss_hot | 0.9024 |
| ff_cold | 0.8969 |
| ff_hot | 0.8872 |

The hold bench of the whole macro with the extracted core at tt (`signoff sim signoff/musth.toml hold --corner tt`, with musth_core given its layout and `parasitics = "c"` for this run only) gave a held gain of 0.8989, a lowest right plate of 0.339 V and a current-source margin of 408 to 419 mV, and over its ten mismatch samples a lowest right plate of 0.314 V and a margin of at least 386 mV. The schematic gave 0.9136 V/V in the CI run of the README. The core's gain table above comes from the same layout in `signoff run signoff/musth_core.toml`.

| What failed | Cause | Fix |
|---|---|---|
| metal3 spacing between the vdd and vss columns at the left edge (Magic's DRC of build/musth_core.mag), still there after the vss column had moved | the columns were 0.8 um wide at a 1 um pitch; after the move, Magic's `load` read the cell that the run before had left in build/ and drew the new shapes over the old ones | the vss column at 1.2 um from the vdd column, and the script deletes its own cells and GDS before it draws |
| metal1 minimum area at each single-finger device, metal3 minimum area at the bootstrap capacitors' stubs (Magic's DRC of build/musth_core.mag) | the generator's unused top gate contact is 0.29 by 0.23 um of metal1, and a metal3 pad between via2 and via3 was 0.44 um a side | a 0.38 um tall metal1 patch over the unused contact, and 0.5 um metal3 pads between via2 and via3 |
| `make core` passed on a core drawn only in part | Magic goes on after an error in a script and exits with 0 | the script runs itself under catch and exits with 1 |
| LVS: every bootstrap source and drain open (`signoff run signoff/musth_core.toml --only drc,lvs`) | the metal3 stubs from the source and drain bars had no via2 at the bar | via2 at both ends of each stub |
| LVS: leftp and leftn merged with hld (same run) | the start of each left-plate bus overlapped the metal3 drop from the hld track to the S3 gate | the bus starts 0.5 um further right |
| right-plate wiring over its budget (`signoff extract signoff/musth_core.toml musth_core`) | the first extraction gave rightp 22.8 fF to vss and 16.0 fF to voutn besides 87.1 fF to its own left plate. About 5 fF is the substrate capacitance that Magic gives the four capm top plates, and erasing the follower from a copy of the layout took 12 fF of the rest away: its 24 gate fingers and their contact strip | the rightp bus is now 0.8 um of metal4 centred over a 3.0 um leftp bus, and the follower and current source have gate contacts on one side only. rightp now has 21.3 fF to vss, 13.8 fF to voutn, 4.3 fF to vrst, 2.9 fF to rightn and 2.0 fF to other nets. The 30 fF besides voutn is still 13 fF over the 17 fF that the 60 fF budget leaves, and open |

The S1 gate carries 15.0 fF of wiring, which with the schematic's 62 fF stays inside the 80 fF that the bootstrap capacitor allows.

## Model

The error and noise model (musth/model.py) carries the figures that are too long for transistor runs in CI, the 1024-sample spectra and the 200-part trim population. Its parameters come from block runs that the model bench (musth/model_bench.py, bench `model` of signoff/musth.toml) makes at the corner being judged, on the same header and netlist as every other bench, so they see the extracted core.

| Effect | Equation | Block run |
|---|---|---|
| track error | C_h dv_C/dt = (v_in - v_C) / (R_source + R(S1)(v_m) + R(S2)), with v_m the mean of S1's terminals | static run: 17 DC levels from -0.4 V to 0.4 V, one a clock cycle, with 100 uA probes into both left plates (R(S1)) and both right plates (R(S2)) in each track phase |
| hold capacitor | C_h, the sum of the hold capacitor's MIM units | the units that the netlist connects between leftp and rightp, each simulated alone in an AC run |
| pedestal | v_right = P(v_d), fifth order | static run, held right plates at the end of each hold phase |
| follower | v_out = F(v_right), fifth order | static run, held outputs at the same instant |
| offset against code | D(code, V, T) | operating points in track, every code at 1.8 V and 27 C and codes 22 to 42 at the other eight conditions |
| untrimmed spread and its drift | delta of sigma from the samples, offset = D + delta (1 + kappa(V, T)) | operating points of 20 mismatch samples at mid code at nine conditions |
| noise | gain sqrt(2 k T / C_h) from track, with the hold noise beside it | kT/C from C_h, and a .noise run of the hold state with the plates set by sources through 1 kH |

The track error is integrated by RK4 over three input periods on a grid that holds every sampling phase, and the held sample is F(P(v_Cp - v_Cn)). The operating points in track give the held offset of the transient trim bench closely. At tt the nominal part reads -0.4527 mV against -0.4390 mV held, and mismatch samples 1 to 3 (the same seeds as the trim bench's samples) read 0.873, -3.112 and 0.252 mV against 0.878, -3.104 and 0.239 mV. An operating point takes a quarter of a second, where a held transient takes four.

### Model against transistors

The bench runs the sfdr bench's own deck (benches/sfdr.sp, 64 samples, bin 15, -1 dBFS, no noise) beside its block runs and compares the model under the same conditions. `signoff sim signoff/musth.toml model --corner tt,ss_cold` gave the table below. In both the third harmonic (bin 19) is the largest spur, and the model places it mostly in the follower's static transfer. Taken alone, R(S1) gives a third harmonic 21 dB under the model's whole figure at tt and 22 dB under it at ss, -40 C, and the follower's transfer one 2.6 dB and 1.8 dB under it. The pedestal's own cubic adds the rest.

| Corner | Transistor SFDR (dBc) | Model SFDR (dBc) | Difference (dB) | R(S1) at 0.6 V (ohm) | Follower cubic (1/V2) |
|---|---|---|---|---|---|
| tt | 87.63 | 88.44 | 0.81 | 53.75 | -0.00092 |
| ss, -40 C, 1.7 V | 76.14 | 75.67 | 0.47 | 54.38 | -0.0034 |

The CI run of commit 3b7cb92 runs the model bench at all five corners, because the trim population's stretch row is judged at each, and its comparison at the other three corners is below. Row model_sfdr judges typical alone.

| Corner | Transistor SFDR (dBc) | Model SFDR (dBc) | Difference (dB) |
|---|---|---|---|
| ss, 85 C, 1.7 V | 83.68 | 81.15 | 2.52 |
| ff, -40 C, 1.9 V | 81.11 | 94.80 | 13.69 |
| ff, 85 C, 1.9 V | 87.85 | 89.15 | 1.30 |

At ff, -40 C, 1.9 V the transistor figure is the integration's. Its spectrum has the third harmonic at -81.1 dBc with four more spurs from -86.6 to -89.3 dBc (bins 11, 21, 5 and 17, which only a sharp nonlinearity would put so high), and after the fundamental and the low harmonics are removed the held samples keep 25 uV rms of sample-to-sample scatter, largest where the input slews fastest, as a sampling instant that moves by about half a picosecond would give. We reran the CI run's own deck of that corner with `ngspice -b` at a 5 ps step and reltol = 1e-5 in place of 20 ps and 1e-4. The scatter fell to 0.1 uV rms, the other spurs went below -122 dBc, and the SFDR rose to 95.24 dBc with the third harmonic at -95.2 dBc, 0.44 dB from the model's 94.80 dBc. The sign-off figure at that corner is thus 14 dB pessimistic, and the sfdr row and its stretch row still pass on it. The same rerun at tt gave 88.01 dBc against 87.63 dBc, with the second harmonic at -102.6 dBc where the model has -102.7 dBc, so the compared figure at typical carries 0.4 dB of the integration. At ss, 85 C, 1.7 V it gave 83.66 dBc against 83.68 dBc, so there the model is 2.5 dB pessimistic on a settled transistor figure. A 5 ps step takes three times the CPU of the sfdr bench's 20 ps, so the sign-off bench keeps 20 ps.

At -20 dBFS (`signoff sim signoff/musth.toml model --corner tt --at level=-20`) both figures sit on their floors. The transistor spectrum's largest spur is bin 23 at -105.4 dBc, that is -125.4 dBFS, with the third harmonic at -108.4 dBc and the median bin at -113.1 dBc. The third harmonic compared at -1 dBFS is at -88.6 dBFS, so the transistor floor lies 36.8 dB below it, and the agreement at -1 dBFS is between two real third harmonics. The model, which has no numerical floor to speak of, gives 121.6 dBc there. Its third harmonic has fallen to about 126 dBc, 2 dB for each dB of level, and a second harmonic of the fitted held transfer sets the figure. That second harmonic is 102.7 dB under the carrier at -1 dBFS, where the transistor spectrum shows bin 30 at 104.3 dB under it.

With the model's noise (149 uV at tt and 27 C) the 1024-sample spectrum at -1 dBFS gives 82.4 dBc SFDR and 63.3 dB SNDR at tt. The largest spur there is a noise bin, about 6 dB above the third harmonic.

| What failed | Cause | Fix |
|---|---|---|
| model 3.9 dB under the transistors at ss, -40 C, 1.7 V (first model run) | R(S1) read about 3 ohm low at both ends of the range, which gave the fit a curvature of -45 ohm/V2 and the track error a third harmonic of -73.5 dBc. Both ends are averaged with the first level, whose step from the warm-up cycles at mid scale was half the range wide and moved vrst enough to upset the probe's differencing. | the warm-up cycles sit at the first level, so every step is one level wide. The curvature fell to -2.5 ohm/V2 and the difference to 0.47 dB. |
| the bench failed on the planted fault with a bootstrap capacitor at a tenth of its area | R(S1) rose to 450 to 1800 ohm, so the time constant of about 2 ns did not settle in the probe's 2.9 ns windows, and one reading came out negative | the planted fault draws the capacitor at a quarter of its area (below) |

### Trim population

The population draws 200 parts with seed 1 from the spread of the 20 mismatch samples, trims each by the search of musth/trim.py at 1.8 V and 27 C on D(code) + delta, and holds the code over 1.7 to 1.9 V and -40 to 85 C. At tt the spread is 1.477 mV, one LSB is 0.909 mV, and kappa lies between -0.005 and +0.004, so a part's mismatch offset hardly drifts and what moves is D. Every part ends within 1.5 mV, and the worst at 0.898 mV. The same procedure on the model's first ten mismatch samples, whose seeds are those of the trim bench's samples, picks the code that the transistor trim bench picks in all ten (CI run of commit 3b7cb92, tt).

| Sample | Before, transistors (mV) | Before, model (mV) | Code | After, transistors (mV) | After, model (mV) |
|---|---|---|---|---|---|
| 1 | 0.878 | 0.873 | 33 | 0.252 | 0.190 |
| 2 | -3.104 | -3.112 | 29 | 0.673 | 0.768 |
| 3 | 0.239 | 0.252 | 32 | 0.280 | 0.327 |
| 4 | -0.473 | -0.483 | 31 | 0.373 | 0.472 |
| 5 | 1.343 | 1.300 | 33 | 0.643 | 0.618 |
| 6 | 0.281 | 0.265 | 32 | 0.360 | 0.340 |
| 7 | 1.375 | 1.361 | 34 | 0.672 | 0.708 |
| 8 | 0.167 | 0.138 | 32 | 0.252 | 0.213 |
| 9 | -0.559 | -0.570 | 31 | 0.398 | 0.386 |
| 10 | 0.668 | 0.693 | 33 | 0.413 | 0.367 |

The model's offset after trim lies within 0.1 mV of the transistors' in every sample. The difference is the drift, which the model takes from the nominal part and from a gain on the mismatch offset, while each transistor sample drifts in its own way. At every corner the population's spread is 1.475 to 1.488 mV and its worst part 0.887 to 0.960 mV.

### Planted fault

tests/faults/boot_capacitor_quarter.patch draws and netlists the bootstrap capacitor 7 um square instead of 14 um. In the fault run of `signoff run signoff/musth.toml --only faults` at tt, R(S1) is 327 ohm at 0.6 V with a slope of 1255 ohm/V, the transistor SFDR is 45.18 dBc, the model's 64-sample SFDR 41.76 dBc and its 1024-sample SFDR 41.74 dBc, so row model_sfdr_long fails, as it does at the one corner where it runs. Where R(S1) dominates, the model stays within 3.4 dB of the transistors, on the pessimistic side. Its cubic fit of R(S1) leaves 11 ohm rms there, against 0.002 ohm in the design.

## CPU time

Drawing the blocks made every macro run larger. Magic extracts each finger as its own device, so the trim DAC alone went from 36 MOS in its schematic to 160, and the trim deck's runs took 55% longer with only the DAC drawn (21.8 s against 14.1 s for the same five runs). The whole sign-off of signoff/musth.toml with the clock generator and the DAC drawn took 212 CPU-minutes before the changes below, on a machine shared with other runs, against 152 for the whole CI run before the blocks were drawn. The model bench took 70 of them, since nearly every one of its 328 operating points needs gmin stepping and each now costs more.

We took the time out where it bought no accuracy, and checked each change against the figures that it touches. Each moved by far less than a tenth of its row's margin. Every figure below was run on the same netlists before and after the change.

| Change | Figures before and after | CPU |
|---|---|---|
| trim bench step 200 ps in place of 50 ps, since the edges are set by the truncation error | offsets at codes 32, 40 and 24 at 1.8 V and 27 C, 32 at 1.7 V and -40 C and 32 at 1.9 V and 85 C, tt: -0.4397, -7.8011, 6.9206, -0.3741 and -0.4832 mV against -0.4397, -7.8008, 6.9209, -0.3742 and -0.4832 mV | five runs 14.8 s against 26.2 s |
| trim bench runs each condition once (the untrimmed offset is the search's first step) | none | 14 runs a sample in place of 15 |
| trim bench settles two clock cycles in place of three | ten mismatch samples at tt, frozen netlists with the DAC drawn, each trimmed in full both ways: the same code in all ten, offset after trim within 2.6 uV, before within 0.5 uV | 42.2 to 47.6 s a sample against 61.6 to 66.5 s |
| hold bench step 50 ps in place of 20 ps | ss_cold: gain 0.9096 both, lowest right plate 0.33177 against 0.33192 V, source margin 138.07 against 137.90 mV | 32 s a run against 51 s |
| hold bench two cycles of each sign in place of three | ss_cold: gain 0.9096925 against 0.9096950, lowest right plate 0.325284 against 0.326073 V, source margins 155.17, 147.13 and 144.44 against 155.28, 146.62 and 144.41 mV | 43 s against 57 s |
| trimrange bench step 50 ps in place of 20 ps | ss_cold: 24.1125 against 24.1131 mV | |
| stability bench largest step 200 ps in place of 50 ps | ff_cold: 10.23 against 10.24% | 10.5 s a run against 32 s |
| KLU in the transient benches (hold, sfdr, trackbw, trimrange, stability, core, the trim deck and the model's static run) | hold at tt: gain 0.8988303 against 0.8988306, lowest right plate 0.337048 against 0.337137 V, source margins within 0.1 mV. sfdr at ss_cold 76.80 dBc both ways, at ff_cold 93.05 against 93.43 dBc, where the figure is the integration's (see "Model against transistors") | hold 46 s against 56 s, sfdr 4.8 min against 6.9 min |
| the model's operating points skip the direct Newton iterations (`.options noopiter`), which fail on nearly every point | the 328 offsets at ss_cold the same to 1e-8 mV | 138 s against 218 s |
| the model fits its spectra, and runs the sfdr bench's deck beside them, only at tt, where rows model_sfdr and model_sfdr_long judge them. Elsewhere it gives the trim population, which the stretch row judges at every corner, from its operating points alone | none at tt. The other corners no longer print the model's parameters and spectra | about 5 CPU-minutes a corner |
| the stress crossings run each corner only at the supply that its own stress run does not use | none. Every corner is still judged at 1.7 V and 1.9 V | 11 stress runs in place of 15 |
| trackbw bench step 30 ps in place of 20 ps | tt 769.0 against 770.4 MHz, ss_hot 525.3 against 525.4 MHz | 2.7 min a run against 3.5 min |
| noise bench's transient at 50 ps in place of 20 ps | ff_cold at 85 C: 169.9 uV both ways, track 76.6 and hold 151.7 uV, and the gate and R(S1) checks pass | 28 s against 45 s |
| trimrange bench settles two clock cycles in place of three | ss_cold: 24.4122 against 24.4618 mV | 17 s a run |
| the model holds codes 22 to 42 at the eight conditions away from the trim condition, in place of 16 to 48 | none. The populations of the run before held codes 27 to 36 at every corner, and a part that needs a code beyond the table stops the bench | 168 operating points in place of 264 |

The model bench also runs three of its simulations at once in place of two, which shortens its wall time at tt, where the transistor run alone takes as long as the block runs together.

Several trials did not pay. The stress bench keeps the default solver and its 50 ps step, since the start-up row reads the held outputs within 0.05 mV of its 1 mV band at tt and ss_hot. KLU breaks .noise, so the noise bench and the model's noise run keep the default solver too. `.options bypass=1` in the trim deck moved the offsets by 0.3 mV, and `method=gear` and a larger step gave no gain. A trim run of one clock cycle moved a code step by 1.2%, 96 uV at code 40, and a larger truncation tolerance (trtol of 14 or 30) saved little. The sfdr bench at 30 ps moved the figure at tt from 88.73 to 87.87 dBc, more than a tenth of the model row's margin, and at ff_cold from 93.05 to 78.76 dBc, so it keeps 20 ps. The model's operating points all need gmin stepping, even as one DC sweep of the code with a decoder on the trim pins and with nodesets on the bootstrap nodes, so the 500 or so operating points of each corner keep their cost.

The CI run of 61cbf87, with the changes up to KLU and the hold bench's two cycles, took 35 min 8 s and 204.0 CPU-minutes, and the run of f76e6c9, with the rest, 32 min 40 s and 184.4 CPU-minutes (`/usr/bin/time -v` around `.ci/run`). A rerun of the same benches (5b8890e, which changed only the documents and the datasheet's table generator) took 29 min 0 s and 163.6 CPU-minutes, so the machine's load moves the figures by about a tenth from run to run. Both are still over the 152 CPU-minutes that the macro took before its blocks were drawn, and the first is over 30 minutes. The largest benches are sfdr (43.8 minutes), whose 20 ps step the comparison with the model needs, the model (35.1, of which 16 at tt with its transistor run), the trim bench (31.2, 62.3 s a sample, against the architecture's 60 s) and trackbw (19.1), by doc/cpu_time.py on that run. The per-finger extraction set the cost of each run until the fingers were merged (below), and every figure that we could take time from without moving it is listed above. The remaining ways down change what is measured (fewer samples, coarser steps on the spectra, a search on operating points in place of held outputs), so we left them.

The stress_resolved bench runs 38 ns of the whole macro at a 2.5 ps step, about 2.5 CPU-minutes a run and 27.8 CPU-minutes for its eleven runs in the CI run of b2e7f91. It starts in track from an operating point, so that one hold phase warms it up in place of a whole cycle, which takes a quarter off a run of two whole cycles. It solves with KLU, which at ss, -40 C, 1.9 V gave 1.9493 V both ways, in 179 s of CPU against 192 s with the default solver. That CI run took 426.9 CPU-minutes in all. It ran on a slower machine than the run of 5b8890e. There the stress bench at tt took 148 s of CPU a run, with the clock generator both before and after the change of b2e7f91, against 62 s a run in the run of 5b8890e. At that speed every bench cost about 2.5 times the figures above, and the whole run would have needed about 3.5 hours on 2 cores.

### Merged fingers

Magic extracts every finger as its own device, 488 in the four blocks, and each costs simulation time. The macro's benches now simulate each block with its parallel fingers merged. `make netlists` runs `signoff extract` on each block's own configuration, and musth/fingers.py joins the fingers that share model, gate, bulk, width, length and drain-source pair into one kit instance with m and mult set to their count. Each side's junction area and perimeter is the fingers' average on that node, and every capacitor and resistor is kept, which leaves 157 devices. `m` multiplies the device inside the kit's subcircuit, and `mult` divides its mismatch sigma by the square root of the count, as that many independent fingers in parallel do. One wide device with nf fingers would not be the same, since the kit shifts a device's threshold at ss and ff by its total width. signoff/musth.toml hands the merged netlists to signoff as the cells' extracted netlists, and signoff checks them against the schematics. The blocks' own configurations still sign off on signoff's extraction.

Before CI we compared single runs in a copy of the project. The stress bench at tt gave 1.8425 V against 1.8426 V and start-up in 4 cycles as before, in 127 s of CPU for its three runs against 148 s for one. stress_resolved at ss, -40 C, 1.9 V gave 1.9493 V both ways, in 55 s against about 180 s, and the hold bench at tt gave a gain of 0.89885 both ways.

The first CI run with the merge failed. The merge then ran inside `make core`, and `signoff extract` refused the layout of the planted fault boot_well_on_vdd, so the fault's build failed before the core's lvs item could catch it. The merge is now the target `make netlists`, which `make check` runs after the drawing and the two faults of signoff/musth.toml run after theirs.

In the CI run of 63b791b every row held. Against the README's table from the run of b2e7f91, the nominal voltage figures moved by 0.2 mV at most and the greatest track bandwidth by 0.4 %. The worst SFDR stayed at 75.49 dBc at ss, -40 C, and the greatest, at ff, -40 C, which is the integration's (see "Model against transistors"), went from 94.16 to 91.98 dBc. The model row went from 0.36 to 0.13 dB. The mismatch rows draw new samples, since each merged device takes one draw in place of one a finger, so their worst samples moved. The offset after trim is now 0.903 mV at worst (0.749 mV before) and 0.997 mV on slow, typical and fast parts (0.761 mV), both against 1.5 mV. The run took 20 min 18 s and 107.5 CPU-minutes, against 365.4 CPU-minutes for the run of eaaf10a on the same machine, and a trim sample took 34.7 s of CPU on average.
