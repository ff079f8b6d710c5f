# MUSTH bias block layout from the kit's device generators

# Coordinates are microns. Two bands of devices face each other across a channel of metal2 lanes,
# with the input mirror at the left, the reference and the servo in the middle and the output stage
# at the right, and the four decoupling units beyond it next to the vrst pin. Each band has its vdd
# and vss rails on its outer side.

source [file join [file dirname [info script]] draw.tcl]
guard [info script]

start_cell build/bias {bias}

set gap 0.6
set pitch 0.8
set width 0.3

# Lane of each net, counted from the upper band. Nets on one lane lie in separate stretches of x.
# The gate lane lies between two vss shields, and the tap lane keeps away from vbp and vrst. The
# detector's node sets how long the vbp pull-down stays on, and each fF on it pulls vbp further
# down at start-up, so its lane lies next to the lower band, where its devices stand.
array set lane {
    vbp 0
    vbn 1 tail 1
    in_foot 2 ztc 2 predict 2
    vbp_foot 3 sense_drain 3
    ref_drain 4
    iref 5 vbp_drain 5
    vbnc 6 gate 6
    kick 8 tap 8 vrst 8
    detect 9 shunt_gate 9 damp 9
}
set shields {5 7}
set lanes 10

set upper 0.0
set lower [expr {$upper - $pitch * ($lanes + 1)}]
array set rail [list \
    upper,vdd [expr {$upper + 26.5}] upper,vss [expr {$upper + 27.7}] \
    lower,vdd [expr {$lower - 31.5}] lower,vss [expr {$lower - 32.7}]]
set rail_width 0.8

# metal1 from a stripe out to height y, with via1 at its end
proc stripe_out {x y0 y} {
    rect m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y
    stripe_via $x $y
}

# metal1 over the gate contacts on side 1 (top) or -1 (bottom), grown outwards and held back from
# the inner edge of the contacts, since a narrow device's diffusion can sit 0.025 um off the place
# that mos gives it; returns the height for a via stack
proc gate_strip {name side} {
    set x [geo $name x]; set nf [geo $name nf]; set pitch [geo $name pitch]
    set ph [geo $name padhalf]
    set inner [expr {[geo $name yd] + $side * ([geo $name w] / 2.0 + [geo $name gin])}]
    set half [expr {($nf - 1) / 2.0 * $pitch + $ph}]
    rect m1 [expr {$x - $half}] [expr {$inner + $side * 0.05}] [expr {$x + $half}] [expr {$inner + $side * 0.47}]
    return [expr {$inner + $side * 0.28}]
}

# One MOS with its terminals d g s b, w the total width. The gate is contacted on the channel
# side only, so the source and drain stripes are led out past the guard ring on the outer side to
# two metal2 bars, the source bar nearer. The source bar leaves on the left and the drain bar on the
# right. A body on a supply goes from the ring's outer side to the rail, any other body from its
# channel side to its lane.
proc device {band name kind w l nf d g s b} {
    set k [side $band]
    set wf [expr {$w / double($nf)}]
    set rx [ring_half_width $l $nf]
    set x [expr {$::cursor + $rx + 0.7}]
    set y [expr {[set ::$band] + $k * ($wf / 2.0 + 1.1)}]
    mos $name $kind $x $y $wf $l $nf [expr {$k > 0 ? "bottom" : "top"}]
    set xs [expr {$x - $rx - 0.5}]
    set xd [expr {$x + $rx + 0.7}]
    set xb [expr {$x + $rx - 0.085}]
    set ys [expr {[ringy $name $k] + $k * 0.65}]
    set yd [expr {$ys + $k * 0.6}]
    foreach xf [stripes $name 0] {stripe_out $xf [geo $name yd] $ys}
    foreach xf [stripes $name 1] {stripe_out $xf [geo $name yd] $yd}
    sdbar $name 0 $ys $xs
    sdbar $name 1 $yd $xd
    stack $xs $ys 2 3
    stack $xd $yd 2 3
    band_stub $band $s $xs $ys
    band_stub $band $d $xd $yd
    set yg [gate_strip $name [expr {-$k}]]
    stack $x $yg 1 3
    band_stub $band $g $x $yg
    if {$b in {vdd vss}} {
        set yr [ringy $name $k]
    } else {
        set yr [ringy $name [expr {-$k}]]
    }
    stack $xb $yr 0 3
    band_stub $band $b $xb $yr
    set ::cursor [expr {$x + $rx + 0.9 + $::gap}]
}

# One MIM: top plate on metal4 into its net's lane, bottom plate on metal3 out to its rail. It
# stands 1.2 um back from the band's edge, so that the lane pads keep 1.34 um from it (capm.11).
proc capacitor {band name a top bottom} {
    set k [side $band]
    set x [expr {$::cursor + $a / 2.0 + 0.93 + 1.15}]
    set y [expr {[set ::$band] + $k * ($a / 2.0 + 1.2)}]
    mim $name $x $y $a
    set xt [expr {$x - $a / 2.0 - 0.235}]
    set yl [lane_y $top]
    rect m4 [expr {$xt - 0.3}] [expr {$yl - $k * 0.22}] [expr {$xt + 0.3}] [expr {$y - $k * ($a / 2.0 - 0.5)}]
    stack $xt $yl 2 4
    lappend ::pieces [list $top $xt [expr {$yl - 0.25}] [expr {$yl + 0.25}]]
    lappend ::reach($top) $xt
    band_stub $band $bottom [expr {$x + $a / 2.0 + 0.73}] $y
    set ::cursor [expr {$x + $a / 2.0 + 0.93 + $::gap}]
}

# The poly resistor stands upright. Terminal a, on the channel side, goes straight into the
# channel over the body, and terminal b at the far end is led out to the right on metal1 over
# the guard ring and back to the channel beside the body.
proc resistor {band name a b l} {
    set k [side $band]
    set x [expr {$::cursor + 1.5}]
    set y [expr {[set ::$band] + $k * ($l / 2.0 + 2.9)}]
    place $name sky130_fd_pr__res_high_po_0p35 $x $y [list w 0.35 l $l]
    set ya [expr {$y - $k * ($l / 2.0 + 1.0)}]
    stack $x $ya 1 3
    band_stub $band $a $x $ya
    set yb [expr {$y + $k * ($l / 2.0 + 1.0)}]
    set xb [expr {$x + 1.4}]
    rect m1 [expr {$x - 0.125}] [expr {$yb - 0.19}] [expr {$xb + 0.19}] [expr {$yb + 0.19}]
    stack $xb $yb 1 3
    band_stub $band $b $xb $yb
    set yr [expr {$y + $k * $l / 2.0}]
    stack [expr {$x - 0.74}] $yr 0 3
    band_stub $band vss [expr {$x - 0.74}] $yr
    set ::cursor [expr {$xb + 0.9 + $::gap}]
}

# Divider: 20 equal segments in one generated row with a dummy at each end. B segments make Rbottom
# and T segments Rtop, in an order whose halves mirror but for the two middle segments, so both
# centroids lie within 0.1 segment pitch of the row's centre.
set divider_order {B T B T B T B T B T B B T B T B T B T B}
set segment 21.5
set segment_pitch 0.83
set divider_half [expr {0.74 + 21 * $segment_pitch / 2.0}]

# Each segment's two heads are strapped on metal2 rows outside the guard ring, one row for each
# resistor at each end. Rtop runs from ztc at the far end of its leftmost segment to the tap at the
# channel end of its rightmost; Rbottom runs from the tap at its rightmost segment to vss at the
# far end of its leftmost, so the tap is one short strap on the channel side.
proc divider {} {
    set xc [expr {$::cursor + $::divider_half + 1.6}]
    set l $::segment
    set yc [expr {$::lower - 1.8 - 2.73 - $l / 2.0}]
    place Rdivider sky130_fd_pr__res_high_po_0p35 $xc $yc [list w 0.35 l $l nx 22]
    set pad [expr {$l / 2.0 + 1.0}]
    set ring [expr {$l / 2.0 + 2.645}]
    # rows: end 1 on the channel side, end -1 on the far side
    array set row [list T,1 [expr {$yc + $l / 2.0 + 3.4}] B,1 [expr {$yc + $l / 2.0 + 4.2}] \
        T,-1 [expr {$yc - $l / 2.0 - 3.4}] B,-1 [expr {$yc - $l / 2.0 - 4.2}]]
    set position {}
    for {set i 0} {$i < 22} {incr i} {
        lappend position [expr {$xc + ($i - 10.5) * $::segment_pitch}]
    }
    set top {}
    set bottom {}
    set i 1
    foreach r $::divider_order {
        if {$r eq "T"} {lappend top $i} else {lappend bottom $i}
        incr i
    }
    set bottom [lreverse $bottom]
    # Each chain lists its heads in order as (position, end) pairs; consecutive segments are joined
    # at the end they share.
    set straps {}
    foreach {name chain enter} [list T $top -1 B $bottom 1] {
        set end $enter
        set heads {}
        foreach p $chain {
            lappend heads [list $p $end]
            set end [expr {-$end}]
            lappend heads [list $p $end]
        }
        for {set j 1} {$j < [llength $heads] - 1} {incr j 2} {
            lassign [lindex $heads $j] p1 e
            lassign [lindex $heads [expr {$j + 1}]] p2
            lappend straps [list $name $e $p1 $p2]
        }
        set first($name) [lindex $heads 0]
        set last($name) [lindex $heads end]
    }
    # tap: the last T head and the first B head, both on the channel side, on the T row
    lassign $last(T) pt
    lassign $first(B) pb
    lappend straps [list T 1 $pt $pb]
    foreach s $straps {
        lassign $s name e p1 p2
        set y $row($name,$e)
        foreach p [list $p1 $p2] {
            set x [lindex $position $p]
            stripe_out $x [expr {$yc + $e * $pad}] $y
        }
        rect m2 [expr {[lindex $position $p1] - 0.13}] [expr {$y - 0.19}] \
            [expr {[lindex $position $p2] + 0.13}] [expr {$y + 0.19}]
    }
    # straps of one row must not overlap
    foreach key [array names row] {
        lassign [split $key ,] name e
        set spans {}
        foreach s $straps {
            if {[lindex $s 0] eq $name && [lindex $s 1] == $e} {
                lappend spans [lsort -integer [lrange $s 2 3]]
            }
        }
        set spans [lsort -integer -index 0 $spans]
        for {set j 1} {$j < [llength $spans]} {incr j} {
            if {[lindex $spans $j 0] <= [lindex $spans [expr {$j - 1}] 1]} {
                error "divider straps overlap on row $key: $spans"
            }
        }
    }
    # tap up to its lane
    set xt [expr {([lindex $position $pt] + [lindex $position $pb]) / 2.0}]
    set y $row(T,1)
    stack $xt $y 2 3
    piece tap $xt $y [lane_y tap]
    stack $xt [lane_y tap] 2 3
    lappend ::reach(tap) $xt
    # ztc from the far end of the first T segment, out to the left and up to its lane
    lassign $first(T) p e
    set y $row(T,$e)
    set xz [expr {$xc - $::divider_half - 1.0}]
    stripe_out [lindex $position $p] [expr {$yc + $e * $pad}] $y
    rect m2 [expr {$xz - 0.2}] [expr {$y - 0.19}] [expr {[lindex $position $p] + 0.13}] [expr {$y + 0.19}]
    stack $xz $y 2 3
    piece ztc $xz $y [lane_y ztc]
    stack $xz [lane_y ztc] 2 3
    lappend ::reach(ztc) $xz
    # vss: the far end of the last B segment and both dummies go to the ring
    lassign $last(B) p e
    set x [lindex $position $p]
    rect m1 [expr {$x - 0.13}] [expr {$yc + $e * $pad}] [expr {$x + 0.13}] [expr {$yc + $e * $ring}]
    stack $x [expr {$yc + $e * $ring}] 0 1
    foreach p {0 21} {
        set x [lindex $position $p]
        rect m1 [expr {$x - 0.13}] [expr {$yc - $ring}] [expr {$x + 0.13}] [expr {$yc + $pad}]
        stack $x [expr {$yc - $ring}] 0 1
    }
    set xr [expr {$xc + $::divider_half}]
    stack $xr [expr {$yc - $ring}] 0 3
    band_stub lower vss $xr [expr {$yc - $ring}]
    set ::cursor [expr {$xc + $::divider_half + 0.9 + $::gap}]
}

# Four decoupling units of 25 um in two columns and two rows about the vrst lane. Their top
# plates join on a metal4 bar along the lane, which runs on to the vrst pin at the right edge,
# and their bottom plates join on metal3 in the gaps and go down to the lower vss rail.
proc decoupling {} {
    set a 25.0
    set y [lane_y vrst]
    set xv [expr {$::cursor + 0.5}]
    set x1 [expr {$xv + 1.0 + 13.43}]
    set x2 [expr {$x1 + 29.0}]
    set y1 [expr {$y - 14.0}]
    set y2 [expr {$y + 14.0}]
    set names {Cdecouple_a Cdecouple_b Cdecouple_c Cdecouple_d}
    set i 0
    foreach xu [list $x1 $x2] {
        foreach yu [list $y1 $y2] {
            mim [lindex $names $i] $xu $yu $a
            set s [expr {$yu > $y ? 1 : -1}]
            rect m4 [expr {$xu - 6.3}] $y [expr {$xu - 5.7}] [expr {$yu - $s * 11.6}]
            incr i
        }
    }
    stack $xv $y 2 4
    lappend ::reach(vrst) $xv
    set ::right_edge [expr {$x2 + 13.43 + 3.0}]
    rect m4 [expr {$xv - 0.3}] [expr {$y - 0.3}] $::right_edge [expr {$y + 0.3}]
    rect m3 [expr {$x1 - 13.43}] [expr {$y1 + 12.7}] [expr {$x2 + 13.43}] [expr {$y2 - 12.7}]
    rect m3 [expr {$x1 + 13.43}] [expr {$y1 - 12.7}] [expr {$x2 - 13.43}] [expr {$y2 + 12.7}]
    foreach xu [list $x1 $x2] {
        set x [expr {$xu + 13.0}]
        piece vss $x $::rail(lower,vss) [expr {$y1 - 12.5}]
        stack $x $::rail(lower,vss) 2 3
    }
}

# Lower band first up to the reference, which then stands under the servo pair

set left 2.6
set cursor $left

# cascodes of the input mirror and the vbp sink
device lower Min_cascode nfet_01v8 4.95 0.5 11 vbn iref in_foot vss
device lower Mvbp_cascode nfet_01v8 4.95 0.5 11 vbp vbnc vbp_foot vss

# vbp diode and its start-up pull-down, with the detector's sink beside it so that the
# detector's node stays short
device lower Mvbp pfet_01v8 20 0.5 2 vbp_drain vbp vdd vdd
resistor lower Rvbp vbp_drain vbp 22
device lower Mvbp_detect pfet_01v8 8 0.5 1 detect vbp vdd vdd
device lower Mvbp_detect_sink nfet_01v8 0.6 3 1 detect vbn vss vss
device lower Mkick_p pfet_01v8 1 0.15 1 kick detect vdd vdd
device lower Mkick_n nfet_01v8 0.42 0.15 1 kick detect vss vss
device lower Mkick nfet_01v8 1 1 1 vbp kick vss vss
set lower_mirror_end $cursor

# Upper band: input resistors, and the mirror and vbp sink side by side

set cursor $left
resistor upper Rlift iref vbn 17
resistor upper Rcascode iref vbnc 5
device upper Min nfet_01v8 9.96 3 12 in_foot vbn vss vss
device upper Mvbp_sink nfet_01v8 9.96 3 12 vbp_foot vbn vss vss
set upper_mirror_end $cursor

# reference diode, divider and the replica's sink, ending where the servo begins
set sink_width [expr {2 * [ring_half_width 3 1] + 2.2}]
set reference_width [expr {2 * ([ring_half_width 0.5 1] + 1.6 + $gap) + [ring_half_width 4 1] * 2 + 2 * $divider_half + 4.1 + $gap}]
set cursor [expr {max($lower_mirror_end, $upper_mirror_end - $reference_width - $sink_width)}]
device lower Mztc_source pfet_01v8 10 0.5 1 ztc vbp vdd vdd
device lower Mztc nfet_01v8 2.5 4 1 ztc ztc vss vss
divider
device lower Mpredict_sink nfet_01v8 1 3 1 predict vbn vss vss

# Servo: tail and pair above, replica and diodes below, each pair interdigitated A B B A

set cursor [expr {max($cursor, $upper_mirror_end)}]
set servo $cursor
device upper Mtail pfet_01v8 12 1 4 tail vbp vdd vdd
device upper Msense_a pfet_01v8_lvt 4 1 1 sense_drain predict tail tail
device upper Mref_a pfet_01v8_lvt 4 1 1 ref_drain tap tail tail
device upper Mref_b pfet_01v8_lvt 4 1 1 ref_drain tap tail tail
device upper Msense_b pfet_01v8_lvt 4 1 1 sense_drain predict tail tail
device upper Mgate_source pfet_01v8 24 1 8 gate vbp vdd vdd
capacitor upper Cgate_supply 11.6 gate vdd
capacitor upper Cgate 8 gate vss
set upper_servo_end $cursor

# The lower group starts as far in as the tail is wider than two fingers, so that the diodes
# stand under the pair and their stubs miss the pair's.
set cursor [expr {$servo + 2 * ([ring_half_width 1 4] - [ring_half_width 1 2])}]
device lower Mpredict nfet_01v8 4 1 1 vdd gate predict vss
device lower Msense_diode_a nfet_01v8 1 1 1 sense_drain sense_drain vss vss
device lower Mref_diode_a nfet_01v8 1 1 1 ref_drain ref_drain vss vss
device lower Mref_diode_b nfet_01v8 1 1 1 ref_drain ref_drain vss vss
device lower Msense_diode_b nfet_01v8 1 1 1 sense_drain sense_drain vss vss
device lower Mgate_sink nfet_01v8 8 1 8 gate ref_drain vss vss

# Output stage

device lower Mfollow nfet_01v8 20 0.5 4 shunt_gate gate vrst vss
device lower Mpush nfet_01v8 10 0.5 2 vdd gate vrst vss
device lower Mshunt nfet_01v8 5 0.5 1 vrst shunt_gate vss vss
set lower_end $cursor

set cursor $upper_servo_end
device upper Mfollow_source pfet_01v8 20 0.5 2 shunt_gate vbp vdd vdd
resistor upper Rdamp shunt_gate damp 19
capacitor upper Cdamp 11 damp vss

set cursor [expr {max($cursor, $lower_end)}]
decoupling

# Lanes: the bias lines enter at the left edge, vrst leaves through the decoupling.
foreach net {iref vbp vbn vbnc} {lappend reach($net) 0}
set spans {}
foreach net [lsort [array names reach]] {
    set xs $reach($net)
    set x1 [expr {max(0, [tcl::mathfunc::min {*}$xs] - 0.2)}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    set y [lane_y $net]
    rect m2 $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
    lappend spans [list $lane($net) $x1 $x2 $net]
}

# vss shields beside the gate lane, over the gate's stretch, tied at the right end
set x1 [expr {[tcl::mathfunc::min {*}$reach(gate)] - 1.2}]
set x2 [expr {[tcl::mathfunc::max {*}$reach(gate)] + 1.2}]
foreach k $shields {
    set y [expr {$upper - $pitch * ($k + 1)}]
    lappend spans [list $k $x1 $x2 shield]
    rect m2 $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}
set ya [expr {$upper - $pitch * ([lindex $shields 0] + 1)}]
piece vss $x2 $rail(lower,vss) $ya
stack $x2 $rail(lower,vss) 2 3
foreach k $shields {stack $x2 [expr {$upper - $pitch * ($k + 1)}] 2 3}

# Nets sharing a lane must keep apart along it.
set spans [lsort -real -index 1 $spans]
foreach a $spans {
    foreach b $spans {
        lassign $a la a1 a2 na
        lassign $b lb b1 b2 nb
        if {$la == $lb && $na ne $nb && $a1 < $b1 && $b1 < $a2 + 0.5} {
            error "lane $la: $na and $nb overlap"
        }
    }
}

# Supply columns at both ends join the rails of the two bands.
set columns [list vss 0.7 vdd 1.6 vdd [expr {$right_edge - 1.6}] vss [expr {$right_edge - 0.7}]]
foreach {net x} $columns {
    piece $net $x $rail(lower,$net) $rail(upper,$net)
    stack $x $rail(lower,$net) 2 3
    stack $x $rail(upper,$net) 2 3
}
foreach band {upper lower} {
    foreach net {vdd vss} {
        set y $rail($band,$net)
        rect m2 0 [expr {$y - $rail_width / 2.0}] $right_edge [expr {$y + $rail_width / 2.0}]
    }
}

check_pieces

# Ports in the schematic's order, and the inner nets on their lanes
foreach net {iref vbp vbn vbnc} {
    set y [lane_y $net]
    port_on $net m2 0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]
}
set y [lane_y vrst]
port_on vrst m4 [expr {$right_edge - 0.6}] [expr {$y - 0.3}] $right_edge [expr {$y + 0.3}]
foreach net {vdd vss} {
    set y $rail(upper,$net)
    port_on $net m2 0 [expr {$y - 0.3}] 0.3 [expr {$y + 0.3}]
}
foreach net [lsort [array names reach]] {
    if {$net in {iref vbp vbn vbnc vrst}} continue
    set x [lindex $reach($net) 0]
    set y [lane_y $net]
    label_on $net m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

select clear
writeall force
gds write bias
quit -noprompt
