# MUSTH layout

The core, the clock generator, the trim DAC and the bias block are each drawn by a Magic script in layout/, which places the kit's generated devices with `magic::gencell` at fixed coordinates and wires them with painted metal and vias. There is no router. The four scripts share their drawing procedures (boxes in microns, via stacks, device placement, source and drain bars, gate strips, labels and ports) through layout/draw.tcl. `make layout` runs them all in Magic in a few seconds. The core is written to build/musth_core.mag and build/musth_core.gds, and each other block to a folder of its own (build/clkgen/ and so on), since each script clears the generated device cells of its folder before it draws. The top cell, which is to place and wire the four blocks, is not drawn yet, so the macro's benches simulate the four extractions under the schematic top cell circuits/musth.spice, which carries the estimated wire loads between the blocks.

| Block | Script | Width by height (um) | Area (um2) | Configuration |
|---|---|---|---|---|
| core | layout/musth_core.tcl | 391.3 by 83.0 | 32,477 | signoff/musth_core.toml |
| clock generator | layout/clkgen.tcl | 92.95 by 50.7 | 4,713 | signoff/clkgen.toml |
| trim DAC | layout/trimdac.tcl | 244.2 by 27.9 | 6,811 | signoff/trimdac.toml |
| bias block | layout/bias.tcl | 254.2 by 70.0 | 17,793 | signoff/bias.toml |

The four blocks come to 61,691 um2 before the top-level wiring. The areas are the figures BLOCK.area_um2 of each configuration's run. Each configuration judges its block alone with DRC (the kit's KLayout deck and Magic's full rules), LVS against the block's schematic, capacitance extraction and one locked row on the extracted block, and each ends SIGNOFF PASS.

The procedures of draw.tcl centre a generated device's cell on the point given. A MIM's cell carries its bottom plate's metal4 pad on its right, so its plate sits 0.73 um left of the cell's centre. `gatestrip` puts a gate strip at the inner edge of the gate contacts, which suits the core's devices. Under long gates and narrow multi-finger devices it comes too close to the stripes' metal1, so the trim DAC and bias scripts paint their own strips further out.

## Core

The core (both bootstrapped switches, both hold capacitors, S2, S3 and both followers with their current sources and output capacitors) is drawn by `layout/musth_core.tcl`. `make core` runs it in Magic in about a second and writes build/musth_core.mag, its device cells and build/musth_core.gds.

![Core layout](layout.png)

The picture is made from the built GDS by `$PYTHON_EXE doc/layout_png.py`, as are the blocks' pictures below. The core is 391.3 um by 83.0 um (32,477 um2), with the mirror axis at y = 0.

### Floor plan

The p and n halves mirror about a horizontal axis through the middle of the hold capacitor row. The script draws the p half once as the cell musth_half and places it a second time upside down, so every line of the n half is the exact mirror image of its p twin. Gates run vertically, so the mirror keeps the current direction of every matched device the same in both halves. Signals flow from left to right.

| Region (x in um) | Above the axis | On the axis | Below the axis |
|---|---|---|---|
| left edge, 0 to 5 | columns for trk, hld, vdd and vss on metal3, vinp at the end of its track | vss line | vinn |
| bootstrap, 5 to 157 | bootstrap p: a band of devices and capacitors from y = 21 to 35, its net tracks on metal2 from y = 4 to 19 | vss line | bootstrap n |
| S3 and row, 157 to 324 | leftp bus (metal3, y = 7.6 to 10.6) with the rightp bus (metal4, y = 8.7 to 9.5) over it | S3, then the row of ten capacitor units | leftn and rightn buses |
| right, 324 to 387 | S2p on the rightp bus, follower p next to the axis, its current source above it, its output capacitor to the right, and the trke, vrst and vbp lines at y = 30 to 32 | vss line between the two followers | S2n, follower n, current source, output capacitor |
| right edge, 387 to 391 | columns for vss, trke, vrst and vbp on metal3 | | |

The supplies mirror too. A vdd rail and, outside it, a vss rail run along the top edge on metal2, and their twins along the bottom edge. The current source of each half is strapped to its own vdd rail with one metal3 strap per source stripe. vss also runs along the axis on metal3, from the left vss column under the bootstraps' vss stubs, through S3 to the first dummy capacitor, and from the last dummy between the two followers, whose drains both land on it, to the right vss column. The two supply columns on each edge join the top and bottom rails. Only C is extracted, so a drop in supply wiring that differs between the halves would be an offset and a temperature drift that sign-off cannot see.

### Bootstrap

Each bootstrap is one procedure, `bootstrap`, whose body is a list of its devices with their sizes and nets, one line each. A MOS line gives d, g, s and b, and a capacitor line its top and bottom plate. The devices stand side by side in one band, each with four metal3 stubs down to the metal2 track of its net: the even source and drain stripes on the left, the odd ones on the right, the gate from its bottom contact strip and the guard ring from its bottom side. A capacitor takes its top plate down on metal4 and its bottom plate on metal3. Each track spans the stubs of its net, so adding or removing a capacitor is one line and its nets' tracks follow. The vss stubs go on to the vss line on the axis. The tracks are 0.4 um wide, but vinp's is 2 um, since it runs the length of the band from the left edge to S1, and vdd's 0.8 um, since it carries the charge that refills the bootstrap capacitor.

From left to right the band holds the small capacitors (Ctrkb, Crelease, C1, C2 and the pump dividers C1div and C2div), the inverters and M10, the deep n-well with M1, M2 and M3, the bootstrap capacitor, Cp and M6, and then the gate drive M12, M5, M9, M4, M8, M7, M11 and the switch S1. The gate drive sits against the bootstrap capacitor and S1 sits against the gate drive, so the gate track spans only the last six devices, and Cp and M6 sit beside the gate drive so that the p track is short.

The order of the tracks matters at 1.9 V, where the devices have only tens of millivolts to spare. Each track lies between nets that are quiet or move the same way at the clock edges. In the first drawing trk ran beside hld and trkb and kicked them 70 mV below vss and 90 mV above vdd, and p and release kicked mid below vss. The tracks were reordered (the comment above the track table in the script gives the order and the reasons), and a metal2 shield on vss fills the part of the p row that the short p track leaves empty, since trk otherwise pushed release 57 mV above vdd across it. The design notes give the stress figures of each step.

### Matching

The two hold capacitors form one row of ten cap_mim_m3_1 units of 12.25 um a side at a pitch of 16 um, which keeps every capacitor 1.34 um from unrelated metal3 (capm.11). The eight active units are ordered A B B A B A A B, which puts the centroids of the two capacitors at the same point, and a dummy unit with both plates on vss closes each end so that every active unit has the same surroundings. The dummies reach vss through their metal3 plates, which continue into the axis vss line. Each A unit (p side) takes both plates up to the leftp and rightp buses, and each B unit takes them down to the n buses, so no plate wire crosses another. Both buses of each pair span the whole row, so the two halves see the same length. The schematic describes each hold capacitor as four units in parallel, as drawn.

The leftp bus is 3.0 um of metal3 and the rightp bus 0.8 um of metal4 centred over it, so the rightp bus's fringe field ends on its own left plate, in parallel with the hold capacitor, rather than on the substrate. S2 sits under the rightp bus where it leaves the row, and the follower gate is reached by a short metal4 leg down from the bus.

The two followers sit next to the axis, one above and one below, with their current sources further out, so the matched pairs are as close as the mirror allows. Both follower devices have 24 fingers in the same orientation, each in its own n-well, with the gate contacted on the side towards the axis. Each current source has its own n-well on vdd, gate contacted on the side away from the axis. A vertical gradient across the mirror gives the followers a static offset, which the trim takes out. The two S1 gate lines, the two right-plate lines and the two left-plate lines are mirror images, so they have equal length and equal surroundings.

### Wells and taps

Every device keeps the generator's guard ring, and every ring is wired to its body net.

| Devices | Body | How it is drawn |
|---|---|---|
| M1, M2, M3 of each bootstrap | vdd | generated nfets in the p-well of one deep n-well, with the deep n-well's ring and the nfets' rings on vdd |
| M4, M8 of each bootstrap | the bootstrap top plate | each pfet's own n-well, its ring on the top track |
| other pfets of the bootstrap | vdd | each pfet's own n-well, its ring on the vdd track |
| follower devices | their sources (the outputs) | each in its own n-well, its ring strapped to the source bar |
| current sources | vdd | one n-well each, its ring strapped to the vdd rail |
| S1, S2, S3 and the other nfets | vss | substrate rings on vss only |

### Nodes sensitive to parasitic capacitance

The figures are wiring capacitances from `signoff extract signoff/musth_core.toml musth_core` (build/extracted/musth_core.spice, Magic, C only). They add to the device capacitances that the schematic already has.

| Node | Why | Measure | Extracted wiring |
|---|---|---|---|
| rightp, rightn | isolated in hold, so their nonlinear capacitance distorts the held value, and the budget allows 60 fF on each, of which the schematic's S2 drain and follower gate take about 43 fF | metal4 over the own left-plate bus, S2 and the follower gate at the row's right end, no clock line above or below, mirror images | 132.1 fF, of which 88.0 fF to the own left plate, 13.8 fF to the follower output, 21.3 fF to vss, 4.3 fF to vrst, 2.8 fF to the other right plate and 2.0 fF to other nets |
| gatep, gaten | the gate parasitic divides the boost (bootstrap capacitor at least five times the gate-side parasitic, 80 fF, of which the schematic takes about 62 fF) | S1 next to the bootstrap's gate drive, short track | 15.2 fF |
| bootstrap top and bottom plates | parasitics take boost as the gate does | the gate drive devices sit against the capacitor | top 41.7 fF (18.8 fF of it to the bottom plate), bottom 39.4 fF |
| leftp, leftn | carry the metal3 bottom plate's substrate capacitance by design, and their series resistance adds to the track pole | wide metal3 buses | 145.4 fF and 146.9 fF, of which 88.0 fF to the own right plate |

The right plate carries more wiring than its budget leaves. The part to the own left plate only adds to the hold capacitor, and the part to the follower output is bootstrapped by the follower. The 30 fF that remains is 13 fF over the 17 fF left by the budget. About 5 fF of it is the substrate capacitance that the extraction gives each capm top plate, and about 12 fF is the follower's gate poly and its contact strip.

### Ports and labels

Every port of musth_core is labelled on a patch of metal painted in the top cell with its schematic name. The benches also force or probe six inner nodes, which are labelled the same way so that they keep their names in the extracted netlist.

| Name | Where | Metal |
|---|---|---|
| vinp, vinn | left end of each bootstrap's in track | metal2 |
| voutp, voutn | strap from each current source's drain bar to its output capacitor | metal4 |
| trk, hld, vdd, vss | left edge columns, on the axis | metal3 |
| trke, vrst, vbp | right edge columns, on the axis | metal3 |
| gatep, gaten | each bootstrap's gate track, at S1 | metal2 |
| leftp, leftn | middle of each left-plate bus | metal3 |
| rightp, rightn | middle of each right-plate bus | metal4 |

### Checks

| Check | Command | Result |
|---|---|---|
| DRC (KLayout deck and Magic's full rules), LVS, extraction, core_function at five corners, planted fault | `make core && signoff run signoff/musth_core.toml` | SIGNOFF PASS |
| wiring capacitance | `signoff extract signoff/musth_core.toml musth_core` | table above |

The planted fault `tests/faults/boot_well_on_vdd.patch` ties the n-well of one bootstrap pfet to vdd instead of the top plate, and LVS catches it.

## Clock generator

The clock generator is drawn by `layout/clkgen.tcl` in the core's style, from the kit's generated devices placed at fixed coordinates and wired by the script. `make clkgen` writes build/clkgen/clkgen.mag, its device cells and build/clkgen/clkgen.gds. The block is 92.95 um by 50.7 um (4,713 um2), with the upper band's edge on the channel at y = 0.

![Clock generator layout](layout_clkgen.png)

### Floor plan

The devices stand in two bands that face each other across one channel of metal2 tracks. The upper band holds the hold side of the latch, the hld path, the clock input, the track side of the latch and the trke driver from left to right. The lower band holds the trk path from right to left, so the trk NAND sits under the trke driver and the trk feedback delay ends under the hold latch. The loop through both feedback delays therefore closes at the left end, and no net runs the whole block. Each band has its vdd rail and, outside it, its vss rail on metal2, and the MIM loads stand in a row outside the vss rail.

| Region (x in um) | Upper band (y = 0 to 9.2) | Channel (y = 0 to -16.8) | Lower band (y = -16.8 to -27.0) |
|---|---|---|---|
| left edge, 0 to 2.6 | | clk enters on lane 3, vss and vdd columns at x = 0.7 and 1.6 | |
| 2.6 to 18 | hold latch (Mholdpa, Mholdpb, Mholdna, Mholdnb) | | |
| 18 to 34 | hld driver (Mhld1p, Mhld1n, Mhld2p, Mhld2n) | | trk feedback delay (21 to 37) |
| 34 to 50 | hld feedback delay | | trk driver (Mtrk3n, Mtrk3p, Mtrk2n, Mtrk2p, 37 to 55) |
| 50 to 58 | clock input (Mclockp, Mclockn) | | trk NAND and keeper (55 to 74) |
| 58 to 74 | track latch | | |
| 74 to 90.5 | trke driver (Mtrke1p, Mtrke1n, Mtrke2p, Mtrke2n) | | trke delay (Mlateclear, Mlaten, Mlatep, Rlate) |
| right edge, 90.5 to 93 | | hld, trke and trk leave on lanes 7, 11 and 13, vdd and vss columns | |

| Rows outside the bands | y (um) |
|---|---|
| upper vdd rail, upper vss rail | 11.0, 12.2 |
| upper MIM row (Chold_stack, Chld_drive, Chold_return1, Chold_return, Cclock, Ctrack_stack, Ctrke_drive) | 14.0 to 16.8 |
| lower vdd rail, lower vss rail | -27.8, -29.0 |
| lower MIM row (Ctrack_return, Ctrack_return1, Ctrk_stage2) | -30.8 to -33.9 |

Each MOS takes its source stripes out on the left, its drain stripes on the right, its gate from the contact strip on the channel side and its guard ring from the outer side, each on a metal3 stub. A supply stub goes out to its band's rail and a signal stub goes into the channel to its net's lane. Each MIM load hangs by a straight metal4 line on the stub of its net's last terminal, and its bottom plate joins the vss rail along its whole width. The poly resistor stands upright in the lower band, with trke straight into the channel and trke_delayed led out on metal1 over its guard ring. The supply columns at both ends join the rails of the two bands and every shield.

### Track order

The channel holds 20 lanes at a pitch of 0.8 um, 0.3 um wide, counted from the upper band.

| Lane | Nets | Beside it |
|---|---|---|
| 0 | hold_stack, hld_drive, hold_return1, track_stack | upper band, lane 1 |
| 1 | hold, hold_return | lane 0, shield |
| 2 | vss shield | |
| 3 | clk | shield, empty lane |
| 5 | clock3 | empty lane, shield |
| 6 | vss shield | |
| 7 | hld | shields |
| 8 | vss shield | |
| 9 | track_return, trke_drive | shields |
| 10 | vss shield | |
| 11 | track, trke | shields |
| 12 | vss shield | |
| 13 | trk | shields |
| 14 | vss shield | |
| 15 | trk_stage2, trke_late | shields |
| 16 | vss shield | |
| 17 | trk_stage1 | shield, empty lane |
| 19 | trke_delayed, trk_nand_stack, track_return1 | lower band |

Every node of the generator rests at a rail between edges, and the review's block runs found that each fF coupling a resting node to a neighbour's edge pushes it about 14 mV past that rail, against the 2 to 5 mV that the stress row leaves. So no two nets of the channel run side by side. Lanes 0 and 19 hold short nets next to their own band, where no stub to another lane crosses them, and they share a lane only where their spans do not overlap. Every lane between has a vss shield or an empty lane on each side. The three outputs take their own shielded lanes to the right edge, in the order hld, trke, trk from the top, since hld is driven from the upper band and trk from the lower. trke_drive reaches the trk NAND on lane 9, from the trke driver back under the track latch. It does not pass the hld driver, and a shield lies between it and the hld line, so only 0.24 fF couples the two.

The couplings that are left are mostly those of a stage's own input and output, at its gate strip, its drain bar and their stubs. The largest are track to trke_drive 1.68 fF, trke to trke_drive 1.61 fF, trk_stage2 to trk 1.60 fF and trk_stage1 to trk_nand_stack 1.35 fF. Between nets of different stages the largest are clk to clock3 0.81 fF, hold_return1 to hold_return 0.79 fF, track to track_stack 0.79 fF and track_return1 to track_return 0.73 fF.

### Wells and taps

Every device keeps the generator's guard ring, and each ring is strapped from its outer side to its body's rail. There is no deep n-well.

| Devices | Body | How it is drawn |
|---|---|---|
| pfets | vdd | each in its own n-well, its ring on the band's vdd rail |
| nfets | vss | substrate rings on the band's vss rail |
| Rlate | vss | the resistor generator's substrate ring, on the lower vss rail |
| MIM bottom plates | vss | metal3 strip along the plate's width onto the vss rail |

### Nodes sensitive to parasitic capacitance

The figures are wiring capacitances from `signoff extract signoff/clkgen.toml clkgen` (build/extracted/clkgen.spice, Magic, C only), to every other net together, with the part to vss after it. The schematic's MIM loads are sized with this wiring counted.

| Node | Why | Extracted wiring (fF) | of it to vss |
|---|---|---|---|
| trke_drive | worst device of the schematic's stress runs, drives trke2 and the NAND across the block | 20.1 | 11.9 |
| track | latch output with no load of its own, sets the track gap | 14.7 | 8.5 |
| trk_stage2 | gate of the trk output stage, kicked by trk_stage1 | 15.5 | 9.0 |
| track_return, track_return1 | trk feedback delay, set the hold gap | 12.1, 7.1 | 8.9, 4.5 |
| trke_late | NAND input, lifted above vdd by the slow trke_delayed ramp | 11.5 | 6.4 |
| clock3 | clock input, kicked by clk | 9.2 | 5.6 |
| hold_return, hold_return1 | hld feedback delay, set the track gap | 9.8, 6.4 | 6.0, 3.9 |
| hld_drive | sets the rate of hld | 9.8 | 5.2 |
| trk_stage1 | NAND output | 9.3 | 3.5 |
| hold | latch output with no load of its own, sets the hold gap | 6.4 | 3.5 |
| trk_nand_stack, track_stack, hold_stack | stack nodes that rest at a rail between edges | 5.4, 5.2, 5.0 | 3.0, 1.9, 2.8 |
| trke_delayed | RC node of the trke delay | 4.2 | 2.3 |

### Ports and labels

Every port of clkgen is labelled in the top cell on a patch of metal2 painted there, in the schematic's order. No bench forces or probes an inner net of the generator, but each inner net is labelled on its track, so that the extraction and the stress post-script name them.

| Name | Where | Metal |
|---|---|---|
| clk | left end of lane 3 | metal2 |
| trke, trk, hld | right end of lanes 11, 13 and 7 | metal2 |
| vdd, vss | left end of the upper band's rails | metal2 |
| the 16 inner nets | at the first stub of each net's track | metal2 |

### Checks

| Check | Command | Result |
|---|---|---|
| DRC (KLayout deck and Magic's full rules), LVS (49 devices, 6 ports), extraction, clkgen_function at five corners | `make clkgen && signoff run signoff/clkgen.toml` | SIGNOFF PASS, clkgen.area_um2 = 4712.6, wiring 278.4 fF |
| smallest non-overlap gap | benches/clkgen.sp in that run | 0.266 ns at ff, -40 C, against at least 0.1 ns |
| largest device voltage with the drawn block in the macro, one steady cycle at a 2.5 ps step | `signoff sim signoff/musth.toml stress_resolved --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=1.7,1.9` | 1.9493 V at ss, -40 C, 1.9 V, against at most 1.95 V, table below |
| wiring capacitance | `signoff extract signoff/clkgen.toml clkgen` | table above |

The block bench gives these gaps (ns) on the extracted block.

| Corner | trke falling to trk falling | trk falling to hld rising | hld falling to trk rising |
|---|---|---|---|
| tt, 27 C, 1.8 V | 0.355 | 0.516 | 0.627 |
| ss, -40 C, 1.7 V | 0.490 | 0.744 | 0.869 |
| ss, 85 C, 1.7 V | 0.463 | 0.699 | 0.841 |
| ff, -40 C, 1.9 V | 0.266 | 0.396 | 0.477 |
| ff, 85 C, 1.9 V | 0.282 | 0.398 | 0.489 |

The stress_resolved bench with the drawn block gives these figures at 1.9 V, where the margin is least.

| Corner | vmax (V) |
|---|---|
| ss, -40 C | 1.9493 |
| ff, -40 C | 1.9466 |
| tt, 27 C | 1.9462 |
| ss, 85 C | 1.9458 |
| ff, 85 C | 1.9419 |

At each of them the worst device is Mclockn, from drain to source, as clk's rising edge lifts clock3 above vdd.

The drawn block's wiring lengthens both gaps. At ss they are 0.74 and 0.87 ns, and the lead 0.49 ns, against the architecture's 0.2 to 0.6 ns and 0.15 to 0.4 ns. The MIM loads that would have to go to shorten them keep the nodes within the device-voltage limit. The load on trk_stage2 also slows trk's falling edge, which lengthens the lead, and the design notes give the steps that were tried.

## Trim DAC

The trim DAC is drawn by `layout/trimdac.tcl` in the same way as the core, from the kit's generated devices placed at fixed coordinates and wired by painted metal and vias. `make trimdac` runs it in Magic in about a second and writes build/trimdac/trimdac.mag, its device cells and build/trimdac/trimdac.gds. The block is 244.2 um by 27.9 um (6,811 um2, trimdac.area_um2). Its ports are all on the left edge, where the trim inputs come in.

![Trim DAC layout](layout_trimdac.png)

### Floor plan

The sinks and cascodes form one long row along x. Above them the bias and steer lines run on metal2, then the gate lines of the steering pairs, and on top a band of bit inverters and steering pairs over the left third of the row. Vertical connections are metal3 straps and metal1 gate legs, so every metal2 line is crossed only at right angles.

| Region | x (um) | y (um) | Contents |
|---|---|---|---|
| supply and vbn lines | 0 to 243.8 | 0.3 to 1.8 | vss line (0.6 um) and vbn line (0.4 um) on metal2 |
| sink row | 0 to 243.8 | 2.2 to 4.6 | 14 sink segments and a dummy unit at each end, gates contacted at the bottom |
| cascode row | 0 to 243.8 | 5.2 to 7.2 | one cascode segment above each sink segment, gates contacted at the top |
| vbnc and steer lines | 0 to 243.8 | 7.4 to 12.6 | vbnc, then steer5 to steer0, each steer line spanning its bit's segments and its pair |
| gate lines | 0 to 80 | 13.0 to 22.2 | trim5, complement5, ... trim0, complement0, from the left edge to the pairs |
| band | 0 to 80.5 | 22.6 to 26.5 | the band's vss line, six bit inverters (x = 1.5 to 38.7), six steering pairs (x = 40.9 to 79.5), a vdd line over the inverters |
| output lines | 0 to 78.1 | 27.0 to 28.2 | voutp and voutn |

### Sinks and cascodes

Every sink and cascode is built from the one unit, a 0.9/3 um sink finger under a 0.45/0.5 um cascode finger. Each bit is one or more segments, each segment a generated device of a whole number of fingers with its own guard ring. From left to right the row is

    D 5 4 3 5 4 2 1 0 2 4 5 3 4 5 D

with the MSB in four segments of 8 units, bit 4 in four of 4, bit 3 in two of 4, bit 2 in two of 2, bit 1 in one of 2, bit 0 in one unit and D a dummy unit with its gate, drain and source on vss. Segments of the same bit stand at mirror positions about the row's centre, and mirror segments have the same width, so the centroids of bits 5, 4, 3 and 2 fall exactly at the centre and a linear gradient of threshold along the row leaves their currents unchanged. Bits 1 and 0 share the centre and sit 2.6 um left and 4.2 um right of it, which at 1 mV/mm of gradient is under 1e-4 LSB. The dummies give the end segments the same neighbours as the others. netgen counts them, so the schematic has them too.

Each cascode segment has the same finger count as the sink segment under it and stands centred over it, so the foot between them is one short strap. Each segment keeps its own foot (foot5a to foot5d and so on), and the schematic repeats each instance once per drawn segment, so schematic and layout agree device for device. A sink's even stripes and guard ring go to vss on a metal2 bar over the device, and its odd stripes to the foot on a second bar above it. A 0.45 um cascode stripe holds only one such bar, so the cascode's drain stripes take the steer bar and its source stripes reach the foot bar below its ring by metal1 legs. A metal3 strap at the left of each column ties the cascode's ring, the sink's sources and the sink's ring to the vss line. The sink gates leave their bottom strip by a metal1 leg to the vbn line, and the cascode gates their top strip by a leg to the vbnc line. vbn and vbnc run the whole row on their own lines, and no output line runs beside either.

With gates of 0.5 and 3 um, a strip painted where `gatestrip` puts it comes under 0.14 um from the stripes' metal1, so the script paints these strips 0.07 um further out (`long_gate_strip`), and each leg leaves its strip over a finger rather than between two (`centre_finger`).

### Steering pairs and outputs

The six bit inverters stand at the left end of the band, by the trim ports, each an nfet and a pfet side by side with their drains joined on one metal2 bar. The steering pairs follow from the MSB down, each pair's two devices side by side in the same orientation, steerp on the left and steern on the right, with their sources on the outer sides and their drains towards the pair's centre. Each source goes down on a metal3 strap to its bit's steer line, and each gate down on a metal1 leg to its trim or complement line.

voutp and voutn are two parallel metal2 lines of the same width (0.4 um) and length, from the left edge to the last pair. Every drain strap rises on metal3 to the upper line and has its via at its own line, so the straps of both devices of a pair have the same length and each crosses the other output line once. The pair's script line names the drains' nets in order (`steering_pair 5 2 4 {voutp voutn}`). voutn, the outer line, has 5.6 fF to vss against 3.9 fF for voutp. The outputs are the followers' sources, so 1.7 fF is a negligible share of their load.

### Wells and taps

Every device keeps the generator's guard ring, and every ring is wired to its body net.

| Devices | Body | How it is drawn |
|---|---|---|
| sinks, dummies, cascodes, steering pairs, inverter nfets | vss | substrate rings on vss only, tied to the row's vss line or the band's vss line |
| inverter pfets | vdd | each pfet's own n-well, its ring strapped to the vdd line over the inverters |

The band's vss line joins the row's vss line by one strap at the left edge, where the vss port is.

### Nodes sensitive to parasitic capacitance

The figures are wiring capacitances from `signoff extract signoff/trimdac.toml trimdac` (build/extracted/trimdac.spice, Magic, C only). The extraction keeps the layout's foot nets unnamed, and the table gives them by bit.

| Node | Why | Measure | Extracted wiring |
|---|---|---|---|
| voutp, voutn | the follower outputs, which the DAC loads | equal parallel lines, wired alike at every pair | 18.4 fF and 18.7 fF, of which 9.2 fF between them |
| feet | above a few hundred MHz the sink drain's capacitance passes the cascode's channel noise to the outputs | one short strap per column, not joined along the row | 6.2 fF for each MSB segment, 2.8 fF for each segment of bits 4 and 3, 1.4 fF for bits 2 and 1, 1.6 fF for bit 0 |
| vbn | shared with the bias block's mirror, and its charging sets part of the start-up | own line along the sinks' gates | 128.5 fF, of which 118.5 fF to vss (about 45 fF of it from the 244 um line, the rest from the sinks' gate strips and contact heads) |
| vbnc | cascode gates, fed through the bias block's resistor | own line along the cascodes' gates | 52.5 fF, of which 25.5 fF to vss and 18.3 fF to steer5 |
| steer5 to steer0 | the steering sources, static while the code is held | lines from each bit's segments to its pair | 51.8, 40.1, 28.8, 18.7, 13.8 and 10.9 fF |

The sinks' 170 um2 of gate put about 1 pF on vbn, so the wiring adds about a tenth, and the start-up row still holds with the DAC drawn (see Checks).

### Ports and labels

Every port is labelled with its schematic name on a patch of metal2 painted in the top cell, on its own line at the left edge. No bench forces or probes an inner net of the DAC, so there are no other labels.

| Name | Line | y (um) |
|---|---|---|
| voutp, voutn | output lines | 27.2, 28.0 |
| trim5 to trim0 | gate lines | 13.2 to 21.2, every 1.6 um |
| vbn | vbn line | 1.6 |
| vbnc | vbnc line | 7.6 |
| vdd | vdd line over the inverters | 24.835 |
| vss | vss line | 0.6 |

### Checks

| Check | Command | Result |
|---|---|---|
| DRC (KLayout deck and Magic's full rules), LVS, extraction, trimdac_function at five corners, planted fault | `make trimdac && signoff run signoff/trimdac.toml` | SIGNOFF PASS |
| wiring capacitance | `signoff extract signoff/trimdac.toml trimdac` | table above |

The bench `benches/trimdac.sp` biases the extracted DAC from the bias block's schematic with 20 uA of reference, holds both outputs at 1.07 V, the held common mode of the hold bench at typical, and sweeps the 64 codes in one DC sweep. `musth/dnl.py` reads the differential output current at each code and prints the largest step error against the average step.

| Corner | dnl_lsb (LSB) | LSB current (uA) |
|---|---|---|
| tt | 0.0003 | 3.603 |
| ss_cold | 0.0004 | 3.476 |
| ss_hot | 0.0005 | 3.512 |
| ff_cold | 0.0002 | 3.736 |
| ff_hot | 0.0001 | 3.717 |

The extraction lists every finger as its own 0.9 um device, so the kit's width-dependent corner shift moves all units alike. The schematic, whose segments are wider instances, gives 0.26 LSB at ss_cold for the same reason.

The planted fault `tests/faults/trimdac_steer_exchanged.patch` exchanges the drains of bit 3's steering pair in the layout, and LVS catches it. `tests/faults/trim_msb_to_voutp.patch` wires the MSB's voutn drain to voutp in both the schematic and the layout. On a patched copy with the DAC drawn, the trimrange bench at tt gives no range at all (-0.0001 mV) against 28.7 mV for the clean design.

With the DAC drawn, the macro's rows that it bears on were run on a copy of signoff/musth.toml with the trim DAC's layout added, with the clock generator and bias block still schematic.

| Row | Command | Drawn DAC | Schematic DAC |
|---|---|---|---|
| trim_range | `trimrange --corner ss_cold` | 23.14 mV | 23.92 mV |
| trim_range_mismatch | the same run, ten samples at ss_cold | 21.92 mV | 22.69 mV |
| noise | `noise --corner ff_cold` (85 C) | 170.1 uV | 173 uV |
| offset_trimmed | `trim --corner tt --samples 2` | 0.29 and 0.66 mV | |
| startup | `stress --corner ss_hot`, `stress --corner ff_hot` | 4 cycles at both | 4 cycles at both |
| stress_crossing | the same runs at 1.9 V | 1.9399 V and 1.942 V | |

The schematic DAC's trim range figures are from `signoff sim signoff/musth.toml trimrange --corner ss_cold` in the same work tree, and its noise figure is the one recorded before the DAC was drawn. The range is 0.8 mV smaller with the DAC drawn because each extracted 0.9 um finger is 3.3% weaker at ss, -40 C than the schematic's wide instances. It still leaves 1.9 mV above the 20 mV limit on the worst of ten samples.

## Bias block

The bias block is drawn by `layout/bias.tcl` in the same way as the core, from the kit's generated devices placed at fixed coordinates and wired by painted metal, with no router. `make bias` builds build/bias/bias.mag, its device cells and build/bias/bias.gds. The block is 254.2 um by 70.0 um (17,793 um2).

![Bias block layout](layout_bias.png)

### Floor plan

Two bands of devices face each other across a channel of ten metal2 lanes, 0.8 um apart, that runs the length of the block between y = -8.8 and 0 um. The upper band reaches up to y = 28.1 um and the lower band down to y = -41.9 um, and each band has a vdd rail and, outside it, a vss rail on its outer edge. Every terminal leaves its device on a metal3 stub, out to its band's rail for a supply and into the channel to its net's lane for a signal. Gates are vertical in both bands, and each device is contacted on the channel side, with its source and drain stripes led out past the guard ring on the outer side to two metal2 bars. The lanes carry the block from left to right, from the input mirror through the reference and the servo to the output stage, and the decoupling stands between the output stage and the vrst pin.

| Region (x in um) | Upper band | Lower band |
|---|---|---|
| left edge, 0 to 2.6 | supply columns joining the four rails, and the pins iref, vbp, vbn and vbnc at the ends of their lanes | |
| mirror, 2.6 to 100 | Rlift, Rcascode, then Min and Mvbp_sink side by side | Min_cascode and Mvbp_cascode under the mirror, the vbp diode Mvbp with Rvbp, the start-up detector and pull-down (Mvbp_detect, Mvbp_detect_sink, Mkick_p, Mkick_n, Mkick), the reference diode Mztc with its source, the divider row and the replica's sink Mpredict_sink |
| servo, 101.7 to 141.6 | Mtail, the pair A B B A, Mgate_source | the replica Mpredict, the diodes A B B A under the pair, Mgate_sink |
| output, 142 to 193 | Cgate_supply, Cgate, Mfollow_source, Rdamp, Cdamp | Mfollow, Mpush, Mshunt |
| decoupling, 195 to 251 | the four 25 um units of Cdecouple in two columns and two rows about the vrst lane | |
| right edge, 251 to 254.2 | supply columns and the vrst pin | |

Nets that lie in separate stretches of x share a lane, so the channel holds 19 nets on ten lanes. The servo's gate has its own lane between two vss shields over its whole stretch, the tap's lane lies away from vbp and vrst, and the detector node has the lane next to the lower band, where all its devices stand. A script check refuses two nets on one lane that come within 0.5 um, and two metal3 stubs of different nets closer than the metal3 spacing.

### Matching

The servo pair stands in the upper band as four single-finger 4/1 um lvt devices in the order Msense_a, Mref_a, Mref_b, Msense_b, so both sides of the pair have their centroid at the same point. Their diodes stand right under them in the lower band in the same order, as four 1/1 um devices, and the sink Mgate_sink, eight fingers of the same 1 um, stands next to them in the same orientation. The schematic repeats each of these devices as drawn.

The divider is one generated row of 22 segments, each 0.35 um wide and 21.5 um long at a pitch of 0.83 um, in the order

    D B T B T B T B T B T B B T B T B T B T B D

with the 9 T segments in Rtop, the 11 B segments in Rbottom and a dummy D at each end with both heads on vss. The halves of the row mirror each other but for the two middle segments, which puts the two centroids 0.1 segment pitch apart, about the row's centre. Consecutive segments of each resistor are joined by metal2 straps on rows outside the guard ring, one row for each resistor at each end. Rtop enters at the far end of its leftmost segment from ztc, and Rbottom leaves at the far end of its leftmost segment to vss, so the tap is one short strap on the channel side between the 19th and 20th positions. The tap is 0.55 of the diode voltage, against 0.5512 for the former 193 and 237 um, and every segment carries the same two head resistances, so the ratio holds over the corners.

Min and Mvbp_sink, each twelve fingers of 0.83/3 um, stand side by side in one orientation in the upper band, and their cascodes, eleven fingers of 0.45/0.5 um, side by side in the lower band under them. Mpredict_sink and Mvbp_detect_sink copy vbn in the same orientation, but stand beside the devices they feed, so that the detector node and the replica's output stay short.

### Wells and taps

Every device keeps the generator's guard ring, and every ring is wired to its body net.

| Devices | Body | How it is drawn |
|---|---|---|
| Msense_a, Msense_b, Mref_a, Mref_b | tail | each lvt pfet in its own n-well, its ring on the tail lane from the channel side |
| other pfets | vdd | each in its own n-well, its ring to the band's vdd rail |
| nfets | vss | substrate rings to the band's vss rail |
| resistors | vss | on the substrate inside a p-tap ring on vss, the divider in one ring |

### Nodes sensitive to parasitic capacitance

The figures are wiring capacitances from `signoff extract signoff/bias.toml bias` (build/extracted/bias.spice, Magic, C only), which add to the device capacitances of the schematic.

| Node | Why | Measure | Extracted wiring |
|---|---|---|---|
| gate | the servo's output, whose start-up kick is set by 0.27 pF to vdd against 0.13 pF to vss | its own lane between vss shields, clear of the vrst and shunt_gate lanes | 49.4 fF, of which 24.6 fF to vss, 17.6 fF to vdd (mostly the two MIMs' plate edges), 2.3 fF to vrst, 1.8 fF to vbp and 1.1 fF to shunt_gate |
| tap | the divider's high-impedance node | one strap on the divider's channel side and a 28 um lane away from vbp and vrst | 10.5 fF, of which 4.4 fF to vss, 2.3 fF to ref_drain and 2.1 fF to tail |
| vrst | the output, with the decoupling between its output stage and the pin | a lane from the output stage into a metal4 bar through the decoupling units to the pin | 262.2 fF, of which 252.2 fF to vss (the substrate capacitance of the four decoupling units), 5.8 fF to shunt_gate and 2.3 fF to gate |
| shunt_gate | the damped node of the output loop | a 20 um lane next to the lower band, away from the gate lane | 16.6 fF, of which 5.8 fF to vrst and 5.0 fF to vss |

The servo's inner nodes carry wiring that the schematic does not have: 28 fF on the tail, of which about 10 fF is the four n-wells of the pair, 20 fF on ref_drain, 14 fF on sense_drain and 11 fF on the replica's output. They set the start-up, and the servo runs at twice its former tail current with a larger gate capacitor so that the macro still starts in four cycles. The design notes give the runs.

### Ports and labels

Every port is labelled on a patch of metal painted in the top cell, in the schematic's order. Every inner net that runs on a lane is labelled on it too, so that it keeps its name in the extraction. The stability bench steps xdut.xbias.gate.

| Name | Where | Metal |
|---|---|---|
| iref, vbp, vbn, vbnc | left end of each lane | metal2 |
| vrst | right end of the metal4 bar through the decoupling | metal4 |
| vdd, vss | left end of the upper band's rails | metal2 |
| gate, tap, shunt_gate, damp, tail, predict, sense_drain, ref_drain, ztc, detect, kick, in_foot, vbp_foot, vbp_drain | each net's lane, at its first stub | metal2 |

### Checks

| Check | Command | Result |
|---|---|---|
| DRC (KLayout deck and Magic's full rules), LVS, extraction, bias_function at five corners | `make bias && signoff run signoff/bias.toml` | SIGNOFF PASS, zero DRC errors, LVS match, vrst 0.4496 V at tt, 0.4609 V at ss_cold, 0.4638 V at ss_hot, 0.4356 V at ff_cold and 0.4361 V at ff_hot |
| wiring capacitance | `signoff extract signoff/bias.toml bias` | table above |
| area | bias.area_um2 | 17,793 um2 |
