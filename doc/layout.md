# MUSTH core layout

The core (both bootstrapped switches, both hold capacitors, S2, S3 and both followers with their current sources and output capacitors) is drawn by `layout/musth_core.tcl`, which places the kit's generated devices with `magic::gencell` at fixed coordinates and wires them with painted metal and vias. There is no router. `make core` runs it in Magic in about a second and writes build/musth_core.mag, its device cells and build/musth_core.gds. The clock generator, trim DAC and bias block stay schematic.

![Core layout](layout.png)

The picture is made from the built GDS by `$PYTHON_EXE doc/layout_png.py`. The core is 391.3 um by 83.0 um (32,477 um2), with the mirror axis at y = 0.

## Floor plan

The p and n halves mirror about a horizontal axis through the middle of the hold capacitor row. The script draws the p half once as the cell musth_half and places it a second time upside down, so every line of the n half is the exact mirror image of its p twin. Gates run vertically, so the mirror keeps the current direction of every matched device the same in both halves. Signals flow from left to right.

| Region (x in um) | Above the axis | On the axis | Below the axis |
|---|---|---|---|
| left edge, 0 to 5 | columns for trk, hld, vdd and vss on metal3, vinp at the end of its track | vss line | vinn |
| bootstrap, 5 to 157 | bootstrap p: a band of devices and capacitors from y = 21 to 35, its net tracks on metal2 from y = 4 to 19 | vss line | bootstrap n |
| S3 and row, 157 to 324 | leftp bus (metal3, y = 7.6 to 10.6) with the rightp bus (metal4, y = 8.7 to 9.5) over it | S3, then the row of ten capacitor units | leftn and rightn buses |
| right, 324 to 387 | S2p on the rightp bus, follower p next to the axis, its current source above it, its output capacitor to the right, and the trke, vrst and vbp lines at y = 30 to 32 | vss line between the two followers | S2n, follower n, current source, output capacitor |
| right edge, 387 to 391 | columns for vss, trke, vrst and vbp on metal3 | | |

The supplies mirror too. A vdd rail and, outside it, a vss rail run along the top edge on metal2, and their twins along the bottom edge. The current source of each half is strapped to its own vdd rail with one metal3 strap per source stripe. vss also runs along the axis on metal3, from the left vss column under the bootstraps' vss stubs, through S3 to the first dummy capacitor, and from the last dummy between the two followers, whose drains both land on it, to the right vss column. The two supply columns on each edge join the top and bottom rails. Only C is extracted, so a drop in supply wiring that differs between the halves would be an offset and a temperature drift that sign-off cannot see.

## Bootstrap

Each bootstrap is one procedure, `bootstrap`, whose body is a list of its devices with their sizes and nets, one line each. A MOS line gives d, g, s and b, and a capacitor line its top and bottom plate. The devices stand side by side in one band, each with four metal3 stubs down to the metal2 track of its net: the even source and drain stripes on the left, the odd ones on the right, the gate from its bottom contact strip and the guard ring from its bottom side. A capacitor takes its top plate down on metal4 and its bottom plate on metal3. Each track spans the stubs of its net, so adding or removing a capacitor is one line and its nets' tracks follow. The vss stubs go on to the vss line on the axis. The tracks are 0.4 um wide, but vinp's is 2 um, since it runs the length of the band from the left edge to S1, and vdd's 0.8 um, since it carries the charge that refills the bootstrap capacitor.

From left to right the band holds the small capacitors (Ctrkb, Crelease, C1, C2 and the pump dividers C1div and C2div), the inverters and M10, the deep n-well with M1, M2 and M3, the bootstrap capacitor, Cp and M6, and then the gate drive M12, M5, M9, M4, M8, M7, M11 and the switch S1. The gate drive sits against the bootstrap capacitor and S1 sits against the gate drive, so the gate track spans only the last six devices, and Cp and M6 sit beside the gate drive so that the p track is short.

The order of the tracks matters at 1.9 V, where the devices have only tens of millivolts to spare. Each track lies between nets that are quiet or move the same way at the clock edges. In the first drawing trk ran beside hld and trkb and kicked them 70 mV below vss and 90 mV above vdd, and p and release kicked mid below vss. The tracks were reordered (the comment above the track table in the script gives the order and the reasons), and a metal2 shield on vss fills the part of the p row that the short p track leaves empty, since trk otherwise pushed release 57 mV above vdd across it. The design notes give the stress figures of each step.

## Matching

The two hold capacitors form one row of ten cap_mim_m3_1 units of 12.25 um a side at a pitch of 16 um, which keeps every capacitor 1.34 um from unrelated metal3 (capm.11). The eight active units are ordered A B B A B A A B, which puts the centroids of the two capacitors at the same point, and a dummy unit with both plates on vss closes each end so that every active unit has the same surroundings. The dummies reach vss through their metal3 plates, which continue into the axis vss line. Each A unit (p side) takes both plates up to the leftp and rightp buses, and each B unit takes them down to the n buses, so no plate wire crosses another. Both buses of each pair span the whole row, so the two halves see the same length. The schematic describes each hold capacitor as four units in parallel, as drawn.

The leftp bus is 3.0 um of metal3 and the rightp bus 0.8 um of metal4 centred over it, so the rightp bus's fringe field ends on its own left plate, in parallel with the hold capacitor, rather than on the substrate. S2 sits under the rightp bus where it leaves the row, and the follower gate is reached by a short metal4 leg down from the bus.

The two followers sit next to the axis, one above and one below, with their current sources further out, so the matched pairs are as close as the mirror allows. Both follower devices have 24 fingers in the same orientation, each in its own n-well, with the gate contacted on the side towards the axis. Each current source has its own n-well on vdd, gate contacted on the side away from the axis. A vertical gradient across the mirror gives the followers a static offset, which the trim takes out. The two S1 gate lines, the two right-plate lines and the two left-plate lines are mirror images, so they have equal length and equal surroundings.

## Wells and taps

Every device keeps the generator's guard ring, and every ring is wired to its body net.

| Devices | Body | How it is drawn |
|---|---|---|
| M1, M2, M3 of each bootstrap | vdd | generated nfets in the p-well of one deep n-well, with the deep n-well's ring and the nfets' rings on vdd |
| M4, M8 of each bootstrap | the bootstrap top plate | each pfet's own n-well, its ring on the top track |
| other pfets of the bootstrap | vdd | each pfet's own n-well, its ring on the vdd track |
| follower devices | their sources (the outputs) | each in its own n-well, its ring strapped to the source bar |
| current sources | vdd | one n-well each, its ring strapped to the vdd rail |
| S1, S2, S3 and the other nfets | vss | substrate rings on vss only |

## Nodes sensitive to parasitic capacitance

The figures are wiring capacitances from `signoff extract signoff/musth_core.toml musth_core` (build/extracted/musth_core.spice, Magic, C only). They add to the device capacitances that the schematic already has.

| Node | Why | Measure | Extracted wiring |
|---|---|---|---|
| rightp, rightn | isolated in hold, so their nonlinear capacitance distorts the held value, and the budget allows 60 fF on each, of which the schematic's S2 drain and follower gate take about 43 fF | metal4 over the own left-plate bus, S2 and the follower gate at the row's right end, no clock line above or below, mirror images | 132.1 fF, of which 88.0 fF to the own left plate, 13.8 fF to the follower output, 21.3 fF to vss, 4.3 fF to vrst, 2.8 fF to the other right plate and 2.0 fF to other nets |
| gatep, gaten | the gate parasitic divides the boost (bootstrap capacitor at least five times the gate-side parasitic, 80 fF, of which the schematic takes about 62 fF) | S1 next to the bootstrap's gate drive, short track | 15.2 fF |
| bootstrap top and bottom plates | parasitics take boost as the gate does | the gate drive devices sit against the capacitor | top 41.7 fF (18.8 fF of it to the bottom plate), bottom 39.4 fF |
| leftp, leftn | carry the metal3 bottom plate's substrate capacitance by design, and their series resistance adds to the track pole | wide metal3 buses | 145.4 fF and 146.9 fF, of which 88.0 fF to the own right plate |

The right plate carries more wiring than its budget leaves. The part to the own left plate only adds to the hold capacitor, and the part to the follower output is bootstrapped by the follower. The 30 fF that remains is 13 fF over the 17 fF left by the budget. About 5 fF of it is the substrate capacitance that the extraction gives each capm top plate, and about 12 fF is the follower's gate poly and its contact strip.

## Ports and labels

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

## Checks

| Check | Command | Result |
|---|---|---|
| DRC (KLayout deck and Magic's full rules), LVS, extraction, core_function at five corners, planted fault | `make core && signoff run signoff/musth_core.toml` | SIGNOFF PASS |
| wiring capacitance | `signoff extract signoff/musth_core.toml musth_core` | table above |

The planted fault `tests/faults/boot_well_on_vdd.patch` ties the n-well of one bootstrap pfet to vdd instead of the top plate, and LVS catches it.
