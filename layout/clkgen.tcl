# MUSTH clock generator layout from the kit's device generators

# Coordinates are microns. The devices stand in two bands that face each other across a channel of
# metal2 tracks. The upper band holds the latch, the hld path and the trke driver from left to right,
# and the lower band holds the trk path from right to left, so the loop through both feedback delays
# closes at the left end. Each band has its vdd and vss rails on its outer side.

source [file join [file dirname [info script]] draw.tcl]
guard [info script]

start_cell build/clkgen {clkgen}

set gap 0.6
set pitch 0.8
set width 0.3

# Lane of each net in the channel, counted from the upper band. Lanes 0 and 19 hold short nets next
# to their own band, where no stub to another lane crosses them. The lanes between have a vss shield
# or an empty lane on each side, since any node of the generator that rests at a rail is pushed
# past it by about 14 mV for each fF that couples it to a neighbour's edge. The outputs leave at
# the right edge in lanes 7, 11 and 13.
array set lane {
    hold_stack 0 hld_drive 0 hold_return1 0 track_stack 0
    hold 1 hold_return 1
    clk 3
    clock3 5
    hld 7
    trke_drive 9 track_return 9
    trke 11 track 11
    trk 13
    trk_stage2 15 trke_late 15
    trk_stage1 17
    trke_delayed 19 trk_nand_stack 19 track_return1 19
}
set shields {2 6 8 10 12 14 16}
set lanes 20

# Each band's edge on the channel and its rails
set upper 0.0
set lower [expr {$upper - $pitch * ($lanes + 1)}]
array set rail [list \
    upper,vdd [expr {$upper + 11.0}] upper,vss [expr {$upper + 12.2}] \
    lower,vdd [expr {$lower - 11.0}] lower,vss [expr {$lower - 12.2}]]
set rail_width 0.8

# One MOS with its terminals d g s, w the total width. The even stripes (s) go out on the left,
# the odd stripes (d) on the right, the gate from the strip on the channel side, and the guard ring
# from its outer side to the body's rail.
proc device {band name kind w l nf d g s} {
    set k [side $band]
    set wf [expr {$w / double($nf)}]
    set p [string match pfet* $kind]
    set rx [ring_half_width $l $nf]
    set x [expr {$::cursor + $rx + 0.7}]
    set y [expr {[set ::$band] + $k * ($wf / 2.0 + ($p ? 1.095 : 0.87))}]
    mos $name $kind $x $y $wf $l $nf
    set xs [expr {$x - $rx - 0.5}]
    set xd [expr {$x + $rx + 0.7}]
    set xb [expr {$x + $rx - 0.085}]
    # With several fingers the drain bar lies on the channel side and the source bar outside.
    set ys $y
    set yd $y
    if {$nf > 1} {
        set ys [expr {$y + $k * ($wf / 2.0 - 0.35)}]
        set yd [expr {$y - $k * ($wf / 2.0 - 0.35)}]
    }
    sdbar $name 0 $ys $xs
    sdbar $name 1 $yd $xd
    stack $xs $ys 2 3
    stack $xd $yd 2 3
    band_stub $band $s $xs $ys
    band_stub $band $d $xd $yd
    if {$s ni {vdd vss}} {set ::landing($s) [list $xs $ys]}
    set ::landing($d) [list $xd $yd]
    if {[geo $name split]} {gatejoin $name}
    set yg [gatestrip $name [expr {-$k}]]
    stack $x $yg 1 3
    if {$nf == 1} {
        # the unused outer contact alone is under metal1's minimum area
        set inner [expr {$y + $k * ($wf / 2.0 + [geo $name gin])}]
        rect m1 [expr {$x - 0.145}] $inner [expr {$x + 0.145}] [expr {$inner + $k * 0.38}]
    }
    band_stub $band $g $x $yg
    set yr [ringy $name $k]
    stack $xb $yr 0 3
    band_stub $band [expr {$p ? "vdd" : "vss"}] $xb $yr
    set ::cursor [expr {$x + $rx + 0.9 + $::gap}]
}

# The MIM loads stand in a row outside each band's vss rail, so that the band and the channel stay
# short. A load hangs by a straight metal4 line on the stub of its net's last terminal, and its
# bottom plate joins the vss rail along its width. The row stands 1.8 um out from the rail, so
# that the rail's via pads keep 1.34 um from the plate (capm.11).
array set row {upper 0 lower 0}
set strips {}
proc load {band name a net} {
    set k [side $band]
    lassign $::landing($net) x yd
    if {$x < $::row($band) + $a / 2.0} {error "load $name does not fit over its net's stub"}
    set yr $::rail($band,vss)
    set y [expr {$yr + $k * (1.8 + $a / 2.0)}]
    # The generator refuses plates under 2 um, which the design rules allow down to 1 um.
    # The generated cell carries the bottom plate's metal4 pad on its right, so its plate sits
    # 0.73 um left of the cell's centre.
    place $name sky130_fd_pr__cap_mim_m3_1 [expr {$x + 0.73}] $y [list w $a l $a wmin 1.0 lmin 1.0]
    stack $x $yd 3 4
    rect m4 [expr {$x - 0.3}] $yd [expr {$x + 0.3}] [expr {$y - $k * ($a / 2.0 - 0.5)}]
    lappend ::strips [list $band $x [expr {$a / 2.0 + 0.93}] $y]
    stack $x $yr 2 3
    set ::row($band) [expr {$x + $a / 2.0 + 2.4}]
}

# The poly resistor stands upright. Terminal a, on the channel side, goes straight into the
# channel over the body, and terminal b is led out to the right on metal1 over the guard ring.
proc resistor {band name a b l} {
    set k [side $band]
    set x [expr {$::cursor + 1.5}]
    set y [expr {[set ::$band] + $k * 3.4}]
    place $name sky130_fd_pr__res_high_po_0p35 $x $y [list w 0.35 l $l]
    set ya [expr {$y - $k * 1.0}]
    stack $x $ya 1 3
    band_stub $band $a $x $ya
    set yb [expr {$y + $k * 1.0}]
    set xb [expr {$x + 1.4}]
    rect m1 [expr {$x - 0.125}] [expr {$yb - 0.19}] [expr {$xb + 0.19}] [expr {$yb + 0.19}]
    stack $xb $yb 1 3
    band_stub $band $b $xb $yb
    set ::landing($b) [list $xb $yb]
    set yr [expr {$y + $k * 2.9}]
    stack [expr {$x - 0.74}] $yr 0 3
    band_stub $band vss [expr {$x - 0.74}] $yr
    set ::cursor [expr {$xb + 0.9 + $::gap}]
}

# Upper band, in the order of the signal path

set left 2.6
set cursor $left

# hold side of the latch
device upper Mholdpa pfet_01v8 2.6 0.15 1 hold_stack clk vdd
device upper Mholdpb pfet_01v8 2.6 0.15 1 hold track_return hold_stack
load upper Chold_stack 2.6 hold_stack
device upper Mholdna nfet_01v8 0.5 0.15 1 hold clk vss
device upper Mholdnb nfet_01v8 0.5 0.15 1 hold track_return vss

# hld driver
device upper Mhld1p pfet_01v8 3 0.15 1 hld_drive hold vdd
device upper Mhld1n nfet_01v8 2 0.15 1 hld_drive hold vss
load upper Chld_drive 2 hld_drive
device upper Mhld2p pfet_01v8 14 0.15 2 hld hld_drive vdd
device upper Mhld2n nfet_01v8 5 0.15 1 hld hld_drive vss

# hld feedback delay
device upper Mholdreturn1p pfet_01v8 1.26 0.15 1 hold_return1 hld vdd
device upper Mholdreturn1n nfet_01v8 0.42 0.15 1 hold_return1 hld vss
load upper Chold_return1 1.5 hold_return1
device upper Mholdreturn2p pfet_01v8 1 0.15 1 hold_return hold_return1 vdd
device upper Mholdreturn2n nfet_01v8 1 0.15 1 hold_return hold_return1 vss
load upper Chold_return 2.1 hold_return

# clock input
device upper Mclockp pfet_01v8 1 0.15 1 clock3 clk vdd
device upper Mclockn nfet_01v8 0.5 0.15 1 clock3 clk vss
load upper Cclock 2.2 clock3

# track side of the latch
device upper Mtrackpa pfet_01v8 4 0.15 1 track_stack clock3 vdd
device upper Mtrackpb pfet_01v8 4 0.15 1 track hold_return track_stack
load upper Ctrack_stack 1.66 track_stack
device upper Mtrackna nfet_01v8 0.5 0.15 1 track clock3 vss
device upper Mtracknb nfet_01v8 0.5 0.15 1 track hold_return vss

# trke driver
device upper Mtrke1p pfet_01v8 3 0.15 1 trke_drive track vdd
device upper Mtrke1n nfet_01v8 2 0.15 1 trke_drive track vss
load upper Ctrke_drive 1.5 trke_drive
device upper Mtrke2p pfet_01v8 12 0.15 2 trke trke_drive vdd
device upper Mtrke2n nfet_01v8 4 0.15 1 trke trke_drive vss
set upper_end $cursor

# Lower band from its left end, where the trk path ends. It starts where both bands end at the
# same x.

set cursor [expr {$left + 18.35}]

# trk feedback delay
device lower Mtrackreturn2n nfet_01v8 1 0.15 1 track_return track_return1 vss
load lower Ctrack_return 2 track_return
device lower Mtrackreturn2p pfet_01v8 1 0.15 1 track_return track_return1 vdd
device lower Mtrackreturn1n nfet_01v8 0.42 0.15 1 track_return1 trk vss
load lower Ctrack_return1 2.2 track_return1
device lower Mtrackreturn1p pfet_01v8 1.26 0.15 1 track_return1 trk vdd

# trk driver
device lower Mtrk3n nfet_01v8 10 0.15 2 trk trk_stage2 vss
device lower Mtrk3p pfet_01v8 20 0.15 4 trk trk_stage2 vdd
device lower Mtrk2n nfet_01v8 3.5 0.15 1 trk_stage2 trk_stage1 vss
device lower Mtrk2p pfet_01v8 3.2 0.15 1 trk_stage2 trk_stage1 vdd
load lower Ctrk_stage2 2.9 trk_stage2

# trk NAND
device lower Mtrknanda pfet_01v8 4 0.15 1 trk_stage1 trke_drive vdd
device lower Mtrknandc nfet_01v8 3 0.15 1 trk_stage1 trke_drive trk_nand_stack
device lower Mtrknandb pfet_01v8 1 0.15 1 trk_stage1 trke_late vdd
device lower Mkeeper nfet_01v8 0.6 0.15 1 trk_nand_stack track vss
device lower Mtrknandd nfet_01v8 3 0.15 1 trk_nand_stack trke_late vss

# trke delay
device lower Mlateclear nfet_01v8 1 0.15 1 trke_late track vss
device lower Mlaten nfet_01v8 1.6 0.15 1 trke_late trke_delayed vss
device lower Mlatep pfet_01v8 8 0.15 1 trke_late trke_delayed vdd
resistor lower Rlate trke trke_delayed 1.4
set lower_end $cursor

set right_edge [expr {max($upper_end, $lower_end) + 2.4}]

# Tracks, with the clock entering at the left edge and the outputs leaving at the right edge
lappend reach(clk) 0
foreach net {trke trk hld} {lappend reach($net) $right_edge}
foreach net [lsort [array names reach]] {
    set xs $reach($net)
    set x1 [expr {max(0, [tcl::mathfunc::min {*}$xs] - 0.2)}]
    set x2 [expr {min($right_edge, [tcl::mathfunc::max {*}$xs] + 0.2)}]
    set y [lane_y $net]
    rect m2 $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
    # two pads of one net closer than the spacing rule are joined
    set xs [lsort -real $xs]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 0.8} {
            foreach layer {m2 m3} {rect $layer $a [expr {$y - 0.2}] $b [expr {$y + 0.2}]}
        }
    }
}

# Supply columns at both ends join the rails of the two bands and the shields.
set columns [list vss 0.7 vdd 1.6 vdd [expr {$right_edge - 1.6}] vss [expr {$right_edge - 0.7}]]
foreach {net x} $columns {
    piece $net $x $rail(lower,$net) $rail(upper,$net)
    stack $x $rail(lower,$net) 2 3
    stack $x $rail(upper,$net) 2 3
}
foreach k $shields {
    set y [expr {$upper - $pitch * ($k + 1)}]
    rect m2 0.7 [expr {$y - $width / 2.0}] [expr {$right_edge - 0.7}] [expr {$y + $width / 2.0}]
    stack 0.7 $y 2 3
    stack [expr {$right_edge - 0.7}] $y 2 3
}
foreach band {upper lower} {
    foreach net {vdd vss} {
        set y $rail($band,$net)
        rect m2 0 [expr {$y - $rail_width / 2.0}] $right_edge [expr {$y + $rail_width / 2.0}]
    }
}

# Each bottom-plate strip takes in the vss stubs that land on the rail beside it, which would
# otherwise stand closer to it than the spacing rule.
foreach strip $strips {
    lassign $strip band x h y
    set yr $rail($band,vss)
    set x1 [expr {$x - $h}]
    set x2 [expr {$x + $h}]
    foreach p $pieces {
        lassign $p net xp lo hi
        if {$net eq "vss" && $lo <= $yr && $hi >= $yr && $xp > $x1 - 1.0 && $xp < $x2 + 1.0} {
            set x1 [expr {min($x1, $xp - 0.2)}]
            set x2 [expr {max($x2, $xp + 0.2)}]
        }
    }
    rect m3 $x1 $y $x2 [expr {$yr - [side $band] * 0.45}]
}

check_pieces

# Ports in the schematic's order, and the inner nets on their tracks
set y [lane_y clk]
port_on clk m2 0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]
foreach net {trke trk hld} {
    set y [lane_y $net]
    port_on $net m2 [expr {$right_edge - 0.3}] [expr {$y - 0.15}] $right_edge [expr {$y + 0.15}]
}
foreach net {vdd vss} {
    set y $rail(upper,$net)
    port_on $net m2 0 [expr {$y - 0.3}] 0.3 [expr {$y + 0.3}]
}
foreach net [lsort [array names reach]] {
    if {$net in {clk trke trk hld}} continue
    set x [lindex $reach($net) 0]
    set y [lane_y $net]
    label_on $net m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

select clear
writeall force
gds write clkgen
quit -noprompt
