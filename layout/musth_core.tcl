# MUSTH core layout from the kit's device generators

# Coordinates are microns. The mirror axis of the core is y = 0. The cell musth_half holds the
# p side above the axis, and the top cell places it a second time upside down for the n side.

source [file join [file dirname [info script]] draw.tcl]
guard [info script]

start_cell build {musth_half musth_core}

# Bootstrap: devices and capacitors in one band, net tracks on metal2 below it

set band 21.0
# y and width of each net's track. vinp enters at the left edge and reaches S1 at the right end
# of the band, so its track is wide; vdd carries the charge that refills the bootstrap capacitor.
# Each track lies between nets that are quiet or move the same way at the clock edges. Beside trk,
# hld dipped 70 mV below vss as trk fell and trkb rose 90 mV above vdd as trk rose, and beside p
# and release, mid was kicked 90 mV below vss, in the extracted core at 1.9 V. trkb stays left of
# the deep n-well and gate right of the bootstrap capacitor, so they share a height. Placed higher,
# the release track, which crosses the deep n-well, shorted to its vdd ring at 19.2 um.
# Cp and M6 stand next to the gate drive, so the p track is short. Run from the left end, p took
# 4 fF from trk and 3.9 fF from trkb and rose 60 mV above vdd as trk rose. A vss shield fills the
# p row to the left of the p track, since across the empty row trk took 1.9 fF from trkb.
array set track {
    vss {4.5 0.8} in {6.25 2.0} out {8.5 1.8} mid {10.0 0.4} vdd {10.9 0.8} hld {11.9 0.4}
    n2 {12.7 0.4} n1 {13.5 0.4} top {14.3 0.4} trk {15.1 0.4} bottom {15.9 0.4} p {16.7 0.4}
    trkb {17.5 0.4} gate {17.5 0.4} release {18.3 0.4}
}

proc tracky {net} {
    return [lindex $::track($net) 0]
}

# A metal3 stub from a terminal down to its net's track; vss stubs go on to the axis line.
proc stub {net x ytop} {
    set y [tracky $net]
    set ybottom [expr {$net eq "vss" ? 0.3 : $y}]
    rect m3 [expr {$x - 0.2}] $ybottom [expr {$x + 0.2}] $ytop
    stack $x $y 2 3
    lappend ::reach($net) $x
}

# A metal4 stub from a capacitor's top plate down to its net's track
proc stub4 {net x ytop} {
    set y [tracky $net]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.22}] [expr {$x + 0.3}] $ytop
    stack $x $y 2 4
    lappend ::reach($net) $x
}

set cursor 0
set gap 0.6

# One bootstrap device with its terminals d g s b. The even stripes (s) go out on the left, the
# odd stripes (d) on the right, the gate from the bottom strip, and the guard ring from its bottom side.
proc boot_mos {name kind w l nf d g s b} {
    set rx [ring_half_width $l $nf]
    set x [expr {$::cursor + $rx + 0.7}]
    set outer [expr {$w / 2.0 + ([string match pfet* $kind] ? 1.095 : 0.87)}]
    set y [expr {$::band + $outer}]
    mos $name $kind $x $y $w $l $nf
    set xs [expr {$x - $rx - 0.5}]
    set xd [expr {$x + $rx + 0.7}]
    set xb [expr {$x + $rx - 0.085}]
    if {$nf == 1} {
        set ys $y
        set yd $y
    } else {
        set ys [expr {$y + $w / 2.0 - 0.35}]
        set yd [expr {$y - $w / 2.0 + 0.35}]
    }
    sdbar $name 0 $ys $xs
    sdbar $name 1 $yd $xd
    stack $xs $ys 2 3
    stack $xd $yd 2 3
    stub $s $xs $ys
    stub $d $xd $yd
    if {[geo $name split]} {gatejoin $name}
    set yg [gatestrip $name -1]
    stack $x $yg 1 3
    if {$nf == 1} {
        # the unused top contact alone is under metal1's minimum area
        set inner [expr {$y + $w / 2.0 + [geo $name gin]}]
        rect m1 [expr {$x - 0.145}] $inner [expr {$x + 0.145}] [expr {$inner + 0.38}]
    }
    stub $g $x $yg
    set yr [ringy $name -1]
    stack $xb $yr 0 3
    stub $b $xb $yr
    set ::cursor [expr {$x + $rx + 0.9 + $::gap}]
}

# One bootstrap MIM: top plate (c0) on metal4 at its left, bottom plate (c1) on metal3 at its right.
proc boot_mim {name a top bottom} {
    set x [expr {$::cursor + $a / 2.0 + 0.93 + 1.15}]
    set y [expr {$::band + $a / 2.0 + 0.2}]
    mim $name $x $y $a
    stub4 $top [expr {$x - $a / 2.0 - 0.235}] [expr {$y - $a / 2.0 + 0.5}]
    stub $bottom [expr {$x + $a / 2.0 + 0.73}] [expr {$y - $a / 2.0}]
    set ::cursor [expr {$x + $a / 2.0 + 0.93 + $::gap}]
}

# M1, M2 and M3 share a p-well in a deep n-well whose ring and p-well are on vdd.
proc boot_deep_well {devices} {
    set ::cursor [expr {$::cursor + 4.6}]
    set left $::cursor
    set ::cursor [expr {$::cursor + 1.6}]
    foreach d $devices {boot_mos {*}$d}
    set right [expr {$::cursor - $::gap + 1.6}]
    set bottom [expr {$::band - 1.6}]
    set topy 0
    foreach d $devices {
        set topy [expr {max($topy, $::band + 2 * [geo [lindex $d 0] outer])}]
    }
    box [um $left] [um $bottom] [um $right] [um [expr {$topy + 1.6}]]
    sky130::deep_nwell_draw
    set x [expr {$left + 0.8}]
    set y [expr {$bottom - 0.03}]
    stack $x $y 0 3
    stub vdd $x $y
    set ::cursor [expr {$right + 4.6}]
}

# The bootstrapped switch as in circuits/bootswitch.spice. Each line is one device and its nets,
# so a capacitor is added or removed with one line.
proc bootstrap {} {
    set ::cursor 5.5
    array unset ::reach
    boot_mim Ctrkb 4.5 trkb vss
    boot_mim Crelease 3.2 release vss
    boot_mim C1 5 n1 trk
    boot_mim C2 5 n2 hld
    boot_mim C1div 2.5 n1 vss
    boot_mim C2div 2.5 n2 vss
    boot_mos Minvp pfet_01v8 3 0.15 1 trkb trk vdd vdd
    boot_mos Minvn nfet_01v8 0.7 0.15 1 trkb trk vss vss
    boot_mos Mreleasep pfet_01v8 2 0.15 1 release trk vdd vdd
    boot_mos Mreleasen nfet_01v8 0.42 0.5 1 release trk vss vss
    boot_mos M10 nfet_01v8 2 0.15 1 mid trkb vss vss
    boot_deep_well [list \
        [list M1 nfet_01v8 1 0.15 1 vdd n2 n1 vdd] \
        [list M2 nfet_01v8 1 0.15 1 vdd n1 n2 vdd] \
        [list M3 nfet_01v8 2 0.15 1 vdd n2 top vdd]]
    boot_mim Cboot 14 top bottom
    boot_mim Cp 4.2 p vss
    boot_mos M6 pfet_01v8 1 0.15 1 p trk vdd vdd
    boot_mos M12 nfet_01v8 6 0.15 2 bottom release vss vss
    boot_mos M5 nfet_01v8 1 0.15 1 p trk bottom vss
    boot_mos M9 nfet_01v8 1 0.15 1 p gate bottom vss
    boot_mos M4 pfet_01v8 1 0.15 1 p gate top top
    boot_mos M8 pfet_01v8 6 0.15 1 gate p top top
    boot_mos M7 nfet_01v8 2 0.15 1 gate vdd mid vss
    boot_mos M11 nfet_01v8 4 0.15 1 in gate bottom vss
    boot_mos S1 nfet_01v8 5 0.15 4 out gate in vss
}

# Tracks span their stubs and the points given in ::reach beyond them.
proc tracks {} {
    foreach net [array names ::reach] {
        lassign $::track($net) y w
        set xs $::reach($net)
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - $w / 2.0}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + $w / 2.0}]
    }
}

# Floor plan along x

set left_columns {trk 1.0 hld 2.0 vdd 3.0 vss 4.2}
set ring_pitch 16.0

# The bootstrap's width sets where the rest goes, so draw it first.
load musth_half
bootstrap
set boot_end $cursor
set s3_x [expr {$boot_end + 5.0}]
set row_x [expr {$s3_x + 11.5}]
set row_end [expr {$row_x + 9 * $ring_pitch + 7.055}]
set s2_x [expr {$row_end + 3.7}]
set follower_x [expr {$s2_x + 4.0}]
set cout_x [expr {$follower_x + 44.5}]
set right_columns [list vss [expr {$follower_x + 55.5}] trke [expr {$follower_x + 57.0}] \
    vrst [expr {$follower_x + 58.0}] vbp [expr {$follower_x + 59.0}]]
set right_edge [expr {$follower_x + 59.5}]
set bus_low 7.6
set bus_high 10.6
set right_low 8.7
set right_high 9.5
array set rail {vdd {36.5 38.5} vss {39.5 41.5}}
array set line {trke 30.0 vrst 30.8 vbp 31.6}

# Bootstrap tracks and their ways out: vinp at the left edge, the left columns, the leftp bus
# and the S3 gate.
set s3_gate_x [expr {$s3_x + 2.88}]
lappend reach(in) 0.25
foreach {net x} $left_columns {lappend reach($net) $x}
lappend reach(out) [expr {$row_x - 6.8}]
lappend reach(hld) $s3_gate_x
tracks

# vss shield in the p row from the vss column to the p track
set y [tracky p]
set x [dict get $left_columns vss]
rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::min {*}$reach(p)] - 0.7}] [expr {$y + 0.2}]
stack $x $y 2 3

# S3 gate: the hld track drops to the top gate strip of S3, which the top cell draws.
set s3_gate_y [expr {2.5 + 0.16 + 0.19}]
rect m3 [expr {$s3_gate_x - 0.2}] $s3_gate_y [expr {$s3_gate_x + 0.2}] [tracky hld]
stack $s3_gate_x [tracky hld] 2 3
stack $s3_gate_x $s3_gate_y 1 3

# Plate buses: leftp on metal3 with rightp on metal4 over it
set bus_start [expr {$row_x - 8.0}]
# The rightp bus is narrower than the leftp bus under it, so that its fringe field ends on leftp.
lassign $track(out) y w
rect m3 $bus_start $bus_low $row_end $bus_high
rect m2 $bus_start [expr {$y - $w / 2.0}] [expr {$bus_start + 1.6}] [expr {$y + $w / 2.0}]
box [um [expr {$bus_start + 0.2}]] [um [expr {$y - $w / 2.0 + 0.2}]] [um [expr {$bus_start + 1.4}]] [um [expr {$y + $w / 2.0 - 0.2}]]
paint via2
rect m4 [expr {$row_x - 7.5}] $right_low [expr {$follower_x - 0.3}] $right_high

# Reset switch S2: drain fingers on rightp under the bus, source on vrst, gate on trke
set w 6.5
set s2_y [expr {($right_low + $right_high) / 2.0}]
mos S2 nfet_01v8 $s2_x $s2_y $w 0.15 4
sdbar S2 1 $s2_y
foreach x [stripes S2 1] {stack $x $s2_y 2 4}
set vrst_x [expr {$s2_x - [geo S2 rx] - 0.5}]
sdbar S2 0 [expr {$s2_y + $w / 2.0 - 0.35}] $vrst_x
stack $vrst_x [expr {$s2_y + $w / 2.0 - 0.35}] 2 3
rect m3 [expr {$vrst_x - 0.2}] [expr {$s2_y + $w / 2.0 - 0.35}] [expr {$vrst_x + 0.2}] $line(vrst)
stack $vrst_x $line(vrst) 2 3
gatejoin S2
set yg [gatestrip S2 1]
stack $s2_x $yg 1 3
rect m3 [expr {$s2_x - 0.2}] $yg [expr {$s2_x + 0.2}] $line(trke)
stack $s2_x $line(trke) 2 3
set xb [expr {$s2_x + [geo S2 rx] - 0.085}]
stack $xb [ringy S2 -1] 0 3
rect m3 [expr {$xb - 0.2}] 0.3 [expr {$xb + 0.2}] [ringy S2 -1]

# Follower Mf next to the axis: drain fingers on vss, source fingers and n-well on the output,
# gate from the rightp bus
# The n-wells of Mf and Ms start at follower_x; Ms is 8 finger pitches wider on each side, so
# the source fingers of Mf line up with the drain fingers of Ms.
set mf_x [expr {$follower_x + [ring_half_width 0.5 24] + 0.18}]
set mf_y 8.5
mos Mf pfet_01v8_lvt $mf_x $mf_y 10 0.5 24 bottom
set gate_x [expr {$follower_x - 0.6}]
set yg [gatestrip Mf -1 [expr {$gate_x - 0.2}]]
stack $gate_x $yg 1 4
rect m4 [expr {$gate_x - 0.3}] [expr {$yg - 0.22}] [expr {$gate_x + 0.3}] $right_high
set yvss [expr {[geo Mf yd] - 5 + 0.35}]
sdbar Mf 0 $yvss
foreach x [stripes Mf 0] {
    stack $x $yvss 2 3
    rect m3 [expr {$x - 0.2}] 0.3 [expr {$x + 0.2}] $yvss
}
set mf_out [expr {[geo Mf yd] + 5 - 0.35}]
sdbar Mf 1 $mf_out
set yr [ringy Mf 1]
set i 0
foreach x [stripes Mf 1] {
    stack $x $mf_out 2 3
    if {[incr i] % 2} {
        stack $x $yr 0 2
        rect m2 [expr {$x - 0.2}] $mf_out [expr {$x + 0.2}] $yr
    }
}

# Current source Ms further out: drain fingers on the output, source fingers and n-well on vdd
set ms_x [expr {$follower_x + [ring_half_width 0.5 40] + 0.18}]
set ms_y 22.5
set w 10.75
mos Ms pfet_01v8 $ms_x $ms_y $w 0.5 40 top
set tap_x [expr {$follower_x + 33.9}]
set ms_out [expr {[geo Ms yd] - $w / 2.0 + 0.35}]
sdbar Ms 1 $ms_out $tap_x
foreach x [stripes Mf 1] {
    stack $x $ms_out 2 3
    rect m3 [expr {$x - 0.2}] $mf_out [expr {$x + 0.2}] $ms_out
}
set ms_vdd [expr {[geo Ms yd] + $w / 2.0 - 0.35}]
sdbar Ms 0 $ms_vdd
set yrail [expr {([lindex $rail(vdd) 0] + [lindex $rail(vdd) 1]) / 2.0}]
foreach x [stripes Ms 0] {
    stack $x $ms_vdd 2 3
    rect m3 [expr {$x - 0.2}] $ms_vdd [expr {$x + 0.2}] $yrail
    stack $x $yrail 2 3
}
set yr [ringy Ms 1]
set i 0
foreach x [stripes Ms 1] {
    if {[incr i] % 4 == 2} {
        stack $x $yr 0 3
        rect m3 [expr {$x - 0.2}] $yr [expr {$x + 0.2}] $yrail
        stack $x $yrail 2 3
    }
}
set yg [gatestrip Ms 1 [expr {$tap_x + 0.2}]]
stack $tap_x $yg 1 3
rect m3 [expr {$tap_x - 0.2}] $yg [expr {$tap_x + 0.2}] $line(vbp)
stack $tap_x $line(vbp) 2 3

# Output capacitor: top plate on the output, bottom plate down to the vss line on the axis
set a 15.8
mim Cout $cout_x 11.0 $a
stack $tap_x $ms_out 2 4
rect m4 [expr {$tap_x - 0.3}] [expr {$ms_out - 0.275}] [expr {$cout_x - $a / 2.0}] [expr {$ms_out + 0.275}]
rect m3 [expr {$cout_x - $a / 2.0 - 0.93}] 0.3 [expr {$cout_x + $a / 2.0 + 0.93}] [expr {11.0 - $a / 2.0}]

# Clock and bias lines to the right columns, supply rails along the outer edge
foreach {net x0} [list trke $s2_x vrst $vrst_x vbp $tap_x] {
    set y $line($net)
    rect m2 [expr {$x0 - 0.2}] [expr {$y - 0.2}] [expr {[dict get $right_columns $net] + 0.3}] [expr {$y + 0.2}]
}
foreach net {vdd vss} {
    rect m2 0.25 [lindex $rail($net) 0] $right_edge [lindex $rail($net) 1]
}

# Top cell: both halves, the capacitor row, S3, the axis lines, the edge columns and the labels

load musth_half
box 0 0 0 0
select top cell
lassign [box values] hx1 hy1 hx2 hy2
load musth_core
select clear
box 0 0 0 0
getcell musth_half
move e ${hx1}i
move n ${hy1}i
select clear
box 0 -400um 0 -400um
getcell musth_half
upsidedown
move e ${hx1}i
move n [expr {-$hy2 + 80000}]i
select clear

# Left-plate short S3 on the axis: drain fingers up to leftp, source fingers down to leftn, each
# half's hld track on one gate strip, guard ring on the vss line
mos S3 nfet_01v8 $s3_x 0 5 0.15 12
sdbar S3 1 2.15
sdbar S3 0 -2.15
foreach i {0 2 4} {
    set x [lindex [stripes S3 1] $i]
    stack $x 2.15 2 3
    rect m3 [expr {$x - 0.2}] 2.15 [expr {$x + 0.2}] 8.5
    stack $x 8.5 2 3
}
foreach i {1 3 5} {
    set x [lindex [stripes S3 0] $i]
    stack $x -2.15 2 3
    rect m3 [expr {$x - 0.2}] -8.5 [expr {$x + 0.2}] -2.15
    stack $x -8.5 2 3
}
gatestrip S3 1 [expr {$s3_gate_x + 0.2}]
gatestrip S3 -1 [expr {$s3_gate_x + 0.2}]
foreach side {-1 1} {
    stack [expr {$s3_x + $side * ([geo S3 rx] - 0.085)}] 0 0 3
}

# Hold capacitor row: dummy, A B B A B A A B, dummy. A units (p side) take both plates up to
# the p buses, B units down to the n buses; the dummies have both plates on vss.
set a 12.25
set k 0
foreach unit {D A B B A B A A B D} {
    set x [expr {$row_x + $k * $ring_pitch}]
    mim C$k$unit $x 0 $a
    switch $unit {
        A {set side 1}
        B {set side -1}
        D {
            rect m4 [expr {$x + 5.0}] -1.0 [expr {$x + 6.7}] 1.0
            set side 0
        }
    }
    if {$side != 0} {
        rect m3 [expr {$x - 7.055}] [expr {$side * 6.2}] [expr {$x + 7.055}] [expr {$side * ($bus_low + 0.2)}]
        rect m4 [expr {$x - 3.0}] [expr {$side * 5.6}] [expr {$x + 1.0}] [expr {$side * ($right_low + 0.4)}]
    }
    incr k
}

# vss line along the axis, from the left vss column through S3 to the first dummy, and from the
# last dummy past the followers to the right vss column
rect m3 [expr {[dict get $left_columns vss] - 0.3}] -0.6 [expr {$row_x - 7.0}] 0.6
rect m3 [expr {$row_end - 0.1}] -0.6 [expr {[dict get $right_columns vss] + 0.4}] 0.6

# Edge columns: clocks and bias join the two halves' lines, the supply columns join the rails
foreach {net x} $left_columns {
    if {$net in {vdd vss}} {
        set y [lindex $rail($net) 1]
        set w 0.8
        foreach s {-1 1} {stack $x [expr {$s * ($y - 1.0)}] 2 3}
    } else {
        set y [tracky $net]
        set w 0.6
    }
    rect m3 [expr {$x - $w / 2.0}] [expr {-$y}] [expr {$x + $w / 2.0}] $y
    foreach s {-1 1} {stack $x [expr {$s * [tracky $net]}] 2 3}
}
foreach {net x} $right_columns {
    if {$net eq "vss"} {
        set y [lindex $rail($net) 1]
        foreach s {-1 1} {stack $x [expr {$s * ($y - 1.0)}] 2 3}
        rect m3 [expr {$x - 0.4}] [expr {-$y}] [expr {$x + 0.4}] $y
    } else {
        set y $line($net)
        rect m3 [expr {$x - 0.3}] [expr {-$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
        foreach s {-1 1} {stack $x [expr {$s * $y}] 2 3}
    }
}

# Ports in the schematic's order, and the inner nodes that the benches force or probe
port_on vinp m2 0.25 5.6 0.85 6.4
port_on vinn m2 0.25 -6.4 0.85 -5.6
port_on voutp m4 [expr {$tap_x + 0.5}] [expr {-$ms_out - 0.25}] [expr {$tap_x + 1.1}] [expr {-$ms_out + 0.25}]
port_on voutn m4 [expr {$tap_x + 0.5}] [expr {$ms_out - 0.25}] [expr {$tap_x + 1.1}] [expr {$ms_out + 0.25}]
foreach {net layer} {trke m3 trk m3 hld m3 vrst m3 vbp m3 vdd m3 vss m3} {
    if {[dict exists $left_columns $net]} {
        set x [dict get $left_columns $net]
    } else {
        set x [dict get $right_columns $net]
    }
    port_on $net $layer [expr {$x - 0.25}] -0.25 [expr {$x + 0.25}] 0.25
}
set x [geo S1 x]
set y [tracky gate]
label_on gatep m2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
label_on gaten m2 [expr {$x - 0.2}] [expr {-$y - 0.15}] [expr {$x + 0.2}] [expr {-$y + 0.15}]
set x [expr {$row_x + 4.5 * $ring_pitch}]
label_on leftp m3 [expr {$x - 0.5}] 8.0 [expr {$x + 0.5}] 9.0
label_on leftn m3 [expr {$x - 0.5}] -9.0 [expr {$x + 0.5}] -8.0
label_on rightp m4 [expr {$x - 0.5}] [expr {$right_low + 0.1}] [expr {$x + 0.5}] [expr {$right_high - 0.1}]
label_on rightn m4 [expr {$x - 0.5}] [expr {-$right_high + 0.1}] [expr {$x + 0.5}] [expr {-$right_low - 0.1}]

select clear
writeall force
gds write musth_core
quit -noprompt
