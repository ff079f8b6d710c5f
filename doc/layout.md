# MUSTH core layout

The core (both bootstrapped switches, both hold capacitors, S2, S3 and both followers with their current sources and output capacitors) is drawn by `layout/musth_core.tcl`, which places the kit's generated devices with `magic::gencell` at fixed coordinates and wires them with painted metal. There is no router. `make core` runs it in Magic and writes build/musth_core.mag and build/musth_core.gds. The clock generator, trim DAC and bias block stay schematic.

## Floor plan

The p and n halves mirror about a horizontal axis through the middle of the hold capacitor row. Gates run vertically, so the mirror keeps the current direction of every matched device the same in both halves. Signals flow from left to right.

| Region | Above the axis | On the axis | Below the axis |
|---|---|---|---|
| left edge | vinp pin, bootstrap p (clock doubler in its deep n-well, bootstrap capacitor, gate drive, S1p) | | bootstrap n, vinn pin |
| middle | leftp bus (metal3) with the rightp bus (metal4) directly over it | hold capacitor row, S3 at its left end | leftn and rightn buses, stacked the same way |
| right | S2p at the row's right end, follower p next to the axis, its current source and output capacitor further out | vss rail between the two followers | S2n, follower n, current source, output capacitor |
| right edge | voutn pin | | voutp pin |

The clock lines (trk, hld, trke) and vbp, vrst come in from the left and right edges on metal1 and metal2 and stay off the right-plate and gate lines. The supplies are mirrored too. A vdd rail runs along the top edge and another along the bottom edge, each against its own half's current source with straps of the same shape, and vss runs along the axis in the right column between the two followers, whose drains are both on vss. Only C is extracted, so a drop in supply wiring that differs between the halves would be an offset and a temperature drift that sign-off cannot see.

## Matching

The two hold capacitors form one row of ten cap_mim_m3_1 units of 12.25 um a side. The eight active units are ordered A B B A B A A B, which puts the centroids of the two capacitors at the same point, and a dummy unit with both plates on vss closes each end so that every active unit has the same surroundings. The dummies reach vss along the axis. Each A unit (p side) takes both plates up to the leftp and rightp buses, and each B unit takes them down to the n buses, so no plate wire crosses another. The first A unit sits one pitch to the left of the first B unit, and the last B one pitch to the right of the last A, so the shorter bus of each pair gets a one-pitch stub and both halves see the same length. The schematic describes each hold capacitor as four units in parallel, as drawn.

The rightp bus runs on metal4 directly over the leftp bus on metal3, so most of its wiring capacitance is to its own left plate, in parallel with the hold capacitor, rather than to the substrate. The right-node budget is 60 fF, of which the schematic's S2 drain and follower gate already take about 43 fF.

The two followers sit next to the axis, one above and one below, with their current sources further out, so the matched pairs are as close as the mirror allows. Both follower devices have the same finger count and orientation, each in its own n-well. Each current source has its own n-well on vdd, since the followers' wells lie between them. A vertical gradient across the mirror gives the followers a static offset, which the trim takes out. The two S1 gate lines, the two right-plate lines and the two left-plate lines are mirror images, so they have equal length and equal surroundings.

## Wells and taps

| Devices | Body | How it is drawn |
|---|---|---|
| M1, M2, M3 of each bootstrap | vdd | generated nfets in a p-well inside a deep n-well, with the deep n-well's ring and the p-well tap on vdd |
| M4, M8 of each bootstrap | the bootstrap top plate | their own n-well, tapped to the top plate |
| other pfets of the bootstrap | vdd | n-well tapped to vdd |
| follower devices | their sources (the outputs) | each in its own n-well, tapped to its output |
| current sources | vdd | one n-well for each, tapped to vdd |
| S1, S2, S3 and other nfets | vss | substrate taps on vss only |

## Nodes sensitive to parasitic capacitance

| Node | Why | Measure |
|---|---|---|
| rightp, rightn | isolated in hold, so their nonlinear capacitance distorts the held value, and the budget allows 60 fF on each | metal4 over the own left-plate bus, S2 and the follower gate at the row's right end, no clock line above or below, mirror images |
| gatep, gaten | the gate parasitic divides the boost (bootstrap capacitor at least five times the gate-side parasitic) | S1 next to the bootstrap's gate drive, short line |
| bootstrap top and bottom plates | parasitics take boost as the gate does | the gate drive devices sit against the capacitor |
| leftp, leftn | carry the metal3 bottom plate's substrate capacitance by design, and their series resistance adds to the track pole | wide metal3 buses |

## Labels

Every port of musth_core is labelled on metal in the top cell with its schematic name (vinp, vinn, voutp, voutn, trke, trk, hld, vrst, vbp, vdd, vss). The benches also force or probe six inner nodes, which are labelled the same way so that they keep their names in the extracted netlist: gatep and gaten (the S1 gates), leftp, leftn, rightp and rightn (the four plates). The follower sources are the outputs.
