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
| M8, M4 and M9 saw 1.965 V | the trk edge kicked p 28 mV above vdd through M5 and M6 while the gate sat slightly below vss | 15 fF MIM on p |
| M12 saw 1.96 V | release was kicked above vdd at the trk edges | 20 fF MIM on release |

With these the stress bench gives 1.948 V at ff, -40 C and 1.9475 V at ff, 85 C, met with little margin. The bootswitch block bench at tt then gives 49.6 ohm at 0.6 V, an even part of -0.04 ohm, a change of 3.9 ohm, a boost of 1.51 V and start-up in 2 cycles.

The deep n-well has to be drawn with the core.

## Follower

### pfet_01v8 has no headroom at 1.7 V, ss, -40 C

The plan used a pfet_01v8 follower. At ss, -40 C its threshold is near 1 V, and at 380 uA the source-gate voltage of a W L = 120 um2 device is 1.3 V. With the held common mode at 0.55 V and full scale, the output reaches 2.05 V, above the 1.7 V supply, so the current source has no room at all. We moved the follower to pfet_01v8_lvt, W = 240, L = 0.5, whose source-gate voltage is 0.55 V at typical and 0.74 V at ss, -40 C. Its mismatch coefficient is 1.9 times larger, which W L = 120 um2 covers (offset sigma of the pair near 1.45 mV). The hold bench's current-source margin row now shows at least 138 mV at ss_cold, codes 0, 32 and 63, full scale of both signs.

### Output capacitor and noise

With the planned 0.25 pF output capacitor, the noise bench at tt, 85 C gave 176 uV of hold noise and 192 uV in all. The current source contributes as much as the follower, because its gm is close to the follower's at the saturation voltage that headroom allows. We raised the output capacitor to 0.5 pF, which brought ff, 85 C (the worst corner) to 191 uV. The estimate gm/C puts settling to 0.05% near 2 ns, well inside the hold phase.

## Reset switch S2

The trackbw bench gave 399 MHz at ss_hot, against 400 MHz. An operating-point read in track showed R(S2) of 104 ohm at typical for W = 10, against the 40 ohm budget, because S2's source sits at vrst and body effect takes about 0.1 V of its overdrive. S2 is now W = 26 (four fingers, two drain fingers on the right plate), and ss_hot gives 617 MHz.

## SFDR floor

At typical the first sfdr run gave 67.4 dBc SFDR and 58.6 dB SNDR, with spurs spread over many bins near -70 dBc. Rerunning the same deck with a 5 ps step and with reltol = 1e-5 changed no spur by more than 2 dB, so the spurs were the circuit's and not the integration's. After the S2 and output-capacitor changes above, the whole run gives 75.2 dBc at ss_cold and up to 87.5 dBc at the fast corners. The floor run at -20 dBFS that the model comparison needs is not done yet.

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

## Bias

The bias block mirrors iref through a cascode to vbn and vbnc for the trim DAC, builds vbp from a pfet diode at the followers' current density, and drives vrst from a servo around a flipped voltage follower with 5 pF of decoupling.

| What failed | Cause | Fix |
|---|---|---|
| vbn stayed at zero | the mirror's input node was named vbnc, which left the iref port unconnected | iref is the cascode-gate node, and vbnc hangs off it through a small kit resistor |
| follower current 5% low (408 uA) | the diode sat at 1.07 V source-drain against 0.5 to 0.7 V at the followers' sources | a resistor inside the diode lowers its drain by about 0.45 V, which brings the current within -3.3 and +1.4% |
| vrst spread of 14% over corners | a current through a res_high_po resistor | a wide, long nfet diode near its zero-temperature-coefficient current, scaled by a divider (3.9% spread) |
| the follower rang at 170 MHz against 7.4 pF, then limit-cycled at 80 MHz with the servo | two poles with little damping, then a follower gate that saw only the Miller capacitor | series RC from the shunt gate to ground, and 0.5 pF from the follower gate to ground with a 0.5 pF Miller capacitor and a 12 kohm zero |

### Start-up, still open

The startup row asks for a held output within 1 mV of settled within 4 clock cycles of the supply ramp. The stress bench gives 10 cycles at every corner, for each output and for the difference alike, because vrst and vbp settle slowly and the outputs follow them.

Attempt 1 was the first cut itself, whose vrst took 1.1 to 1.7 us, because its servo gate was charged by 4 uA into 4 pF. Smaller capacitors (0.5 pF), 8 uA in the second stage and a start-up nfet brought vrst to 206 to 331 ns.

Attempt 2 aimed at 60 ns for every bias output on the block bench and did not get there. The vbp diode (10 uA into 2.3 pF of follower gates) has a time constant near 17 ns and needs 126 to 200 ns to settle to 0.1% of the follower current. A faster diode costs current that the 100 uA budget does not have. The supply ramp lifts vbnc through the DAC cascodes and kicks the input mirror for about 20 ns; a lower Rcascode and a pfet clamp halved that kick. A servo fast enough to slew the follower gate in time rang after the start-up booster, reacted to the switched load within each cycle, or drew 101 to 109 uA. A replica output stage kept the ripple out of the loop but left vrst 15 to 20 mV off at the sampling instant. None of these versions went into the block.

What remains to try is a lower-impedance vrst reference tap, the push device's standing current moved into vbp's diode, and a pull-up for the servo gate whose own drive limits its swing.
