# Drawing procedures shared by the layout scripts of MUSTH

# Magic carries on after an error in a script and exits with 0, so each script sources itself once
# more under catch and exits with 1 on an error.
proc guard {script} {
    if {[info exists ::inner]} return
    set ::inner 1
    if {[catch {uplevel #0 [list source $script]}]} {
        puts stderr $::errorInfo
        exit 1
    }
}

# Magic would read cells left by an earlier run instead of starting empty, so the cell's folder
# loses its own cells and the generated devices first. The first name is the cell drawn first.
proc start_cell {folder cells} {
    file mkdir $folder
    cd $folder
    foreach cell $cells {
        file delete $cell.gds $cell.mag
    }
    foreach f [glob -nocomplain sky130_fd_pr__*.mag] {
        file delete $f
    }
    cellname rename (UNNAMED) [lindex $cells 0]
    drc off
}

proc um {v} {
    return [format %.3fum [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Metal levels 0 to 4 are li, m1, m2, m3, m4; contact k joins level k to level k + 1.
set metal {li m1 m2 m3 m4}
set contact {mcon via1 via2 via3}
set cutsize {0.17 0.26 0.28 0.32}

# A metal3 pad between via2 and via3 is 0.5 um a side for its minimum area.
proc stack {x y lo hi} {
    for {set k $lo} {$k < $hi} {incr k} {
        set pad [expr {[lindex $::cutsize $k] + 0.12}]
        if {$k > 0} {square [lindex $::metal $k] $x $y $pad}
        square [lindex $::metal [expr {$k + 1}]] $x $y $pad
    }
    if {$lo <= 2 && $hi >= 4} {square m3 $x $y 0.5}
    for {set k $lo} {$k < $hi} {incr k} {
        square [lindex $::contact $k] $x $y [lindex $::cutsize $k]
    }
}

# via1 on a 0.23 um source or drain stripe: the metal1 pad runs along the stripe
proc stripe_via {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    square via1 $x $y 0.26
}

proc label_on {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# Ports are numbered in the order in which they are labelled.
set port_count 0
proc port_on {name layer x1 y1 x2 y2} {
    label_on $name $layer $x1 $y1 $x2 $y2
    port make [incr ::port_count]
}

# Devices

# A generated device is centred on x y; its geometry goes into ::dev(name).
proc place {name device x y params} {
    select clear
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$params
    set b [box values]
    set dx [expr {round($x * 200) - ([lindex $b 0] + [lindex $b 2]) / 2}]
    set dy [expr {round($y * 200) - ([lindex $b 1] + [lindex $b 3]) / 2}]
    if {$dx != 0} {move e ${dx}i}
    if {$dy != 0} {move n ${dy}i}
    select clear
}

# The generator's finger pitch is l + 0.29, or 0.48 with several fingers under 0.185 long.
proc finger_pitch {l nf} {
    return [expr {($nf > 1 && $l < 0.185) ? 0.48 : $l + 0.29}]
}

# half width of a generated MOS to the outer edge of its guard ring
proc ring_half_width {l nf} {
    return [expr {($nf * [finger_pitch $l $nf] + 0.29) / 2.0 + 0.51}]
}

# Gate contacts alternate between top and bottom when l is under 0.26. With gate contacts on one side
# only (the long-channel pfets here), the guard ring stays centred on x y and the diffusion moves
# 0.18 um away from the contacts.
proc mos {name kind x y w l nf {contacts both}} {
    set params [list w $w l $l nf $nf]
    set p [string match pfet* $kind]
    set ring [expr {$w / 2.0 + ($p ? 0.915 : 0.87)}]
    set yd $y
    switch $contacts {
        bottom {lappend params topc 0; set ring [expr {$w / 2.0 + 0.74}]; set yd [expr {$y + 0.18}]}
        top {lappend params botc 0; set ring [expr {$w / 2.0 + 0.74}]; set yd [expr {$y - 0.18}]}
    }
    place $name sky130_fd_pr__$kind $x $y $params
    set ::dev($name) [dict create x $x y $y yd $yd w $w l $l nf $nf ring $ring \
        pitch [finger_pitch $l $nf] rx [ring_half_width $l $nf] \
        gin [expr {$p ? 0.205 : 0.16}] \
        outer [expr {$w / 2.0 + ($p ? 1.095 : 0.87)}] \
        padhalf [expr {max(0.145, $l / 2.0 - 0.02)}] \
        split [expr {$nf > 1 && $l < 0.26}]]
}

proc geo {name key} {
    return [dict get $::dev($name) $key]
}

# x of the source and drain stripes: even 0, 2, ... or odd 1, 3, ...
proc stripes {name parity} {
    set x [geo $name x]; set nf [geo $name nf]; set pitch [geo $name pitch]
    set xs {}
    for {set i $parity} {$i <= $nf} {incr i 2} {
        lappend xs [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }
    return $xs
}

# metal2 bar over the stripes of one parity at height y, reaching any x given after it
proc sdbar {name parity y args} {
    set xs [stripes $name $parity]
    foreach x $xs {stripe_via $x $y}
    set all [concat $xs $args]
    rect m2 [expr {[tcl::mathfunc::min {*}$all] - 0.13}] [expr {$y - 0.19}] \
        [expr {[tcl::mathfunc::max {*}$all] + 0.13}] [expr {$y + 0.19}]
}

# metal1 strip over the gate contacts on side 1 (top) or -1 (bottom), reaching any x given after it;
# returns the height for a via stack whose pad lies flush with the strip's inner edge
proc gatestrip {name side args} {
    set x [geo $name x]; set nf [geo $name nf]; set pitch [geo $name pitch]
    set ph [geo $name padhalf]
    set inner [expr {[geo $name yd] + $side * ([geo $name w] / 2.0 + [geo $name gin])}]
    set outer [expr {$inner + $side * 0.23}]
    set xs [list [expr {$x - ($nf - 1) / 2.0 * $pitch - $ph}] [expr {$x + ($nf - 1) / 2.0 * $pitch + $ph}]]
    set all [concat $xs $args]
    rect m1 [tcl::mathfunc::min {*}$all] $inner [tcl::mathfunc::max {*}$all] $outer
    return [expr {$inner + $side * 0.19}]
}

# With alternating gate contacts, both strips are joined by metal1 just inside the right side
# of the guard ring.
proc gatejoin {name} {
    set xl [expr {[lindex [stripes $name [expr {[geo $name nf] % 2}]] end] + 0.29}]
    set h [expr {[geo $name w] / 2.0 + [geo $name gin] + 0.23}]
    gatestrip $name 1 [expr {$xl + 0.23}]
    gatestrip $name -1 [expr {$xl + 0.23}]
    rect m1 $xl [expr {[geo $name y] - $h}] [expr {$xl + 0.23}] [expr {[geo $name y] + $h}]
}

# centre line of the guard ring's top (1) or bottom (-1) side
proc ringy {name side} {
    return [expr {[geo $name y] + $side * ([geo $name ring] - 0.085)}]
}

# A MIM is square unless its length is given.
proc mim {name x y a {b ""}} {
    if {$b eq ""} {set b $a}
    place $name sky130_fd_pr__cap_mim_m3_1 $x $y [list w $a l $b]
}

# Bands facing a channel

# The clock generator and the bias block stand their devices in two bands that face a channel of
# metal2 lanes. A script sets ::upper (the upper band's edge on the channel), ::pitch, the lane of
# each net in ::lane and the rails in ::rail(band,net).
proc lane_y {net} {
    return [expr {$::upper - $::pitch * ($::lane($net) + 1)}]
}

proc side {band} {
    return [expr {$band eq "upper" ? 1 : -1}]
}

# Every vertical metal3 piece is kept, so that pieces of two nets too close together are reported.
set pieces {}
proc piece {net x y1 y2} {
    rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    lappend ::pieces [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

# A metal3 stub from a terminal to its net. Supplies go out to their band's rail, and signals go
# into the channel to their lane.
proc band_stub {band net x y} {
    if {$net in {vdd vss}} {
        set yr $::rail($band,$net)
        piece $net $x $y $yr
        stack $x $yr 2 3
        return
    }
    set yl [lane_y $net]
    piece $net $x $yl $y
    stack $x $yl 2 3
    lappend ::reach($net) $x
}

# Pieces of two nets closer than the metal3 spacing
proc check_pieces {} {
    set count [llength $::pieces]
    set clashes 0
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $::pieces $i] n1 x1 a1 b1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $::pieces $j] n2 x2 a2 b2
            if {$n1 ne $n2 && abs($x1 - $x2) < 0.7 && $a1 < $b2 + 0.3 && $a2 < $b1 + 0.3} {
                puts "clash [lindex $::pieces $i] [lindex $::pieces $j]"
                incr clashes
            }
        }
    }
    if {$clashes} {error "$clashes metal3 clashes"}
}
