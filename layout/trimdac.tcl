# MUSTH trim DAC layout from the kit's device generators

# Coordinates are microns. The sink row runs along x with the cascode row above it, then the vbnc,
# steer and gate lines on metal2, and on top a band of bit inverters and steering pairs over the
# left end of the row. Every port is labelled on its line at the left edge.

source [file join [file dirname [info script]] draw.tcl]
guard [info script]

start_cell build/trimdac {trimdac}

# Heights of the device rows and the metal2 lines
array set level {
    vss 0.6 vbn 1.6 sink 3.4 cascode 6.2 vbnc 7.6
    steer5 8.4 steer4 9.2 steer3 10.0 steer2 10.8 steer1 11.6 steer0 12.4
    trim5 13.2 complement5 14.0 trim4 14.8 complement4 15.6 trim3 16.4 complement3 17.2
    trim2 18.0 complement2 18.8 trim1 19.6 complement1 20.4 trim0 21.2 complement0 22.0
    band_vss 22.8 vdd 24.835 voutp 27.2 voutn 28.0
}

proc strap {layer x y1 y2} {
    rect $layer [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

# A metal3 strap from a bar at y down or up to the metal2 line of net
proc drop {net x y} {
    stack $x $y 2 3
    strap m3 $x $y $::level($net)
    stack $x $::level($net) 2 3
    lappend ::reach($net) $x
}

# A metal1 leg from a gate strip to the metal2 line of net
proc gate_leg {net x y} {
    rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $::level($net)
    stack $x $::level($net) 1 2
    lappend ::reach($net) $x
}

# For L of 0.5 um and more, the strip that gatestrip paints comes under 0.14 um from the stripes'
# metal1 (met1.2), so this one lies 0.07 um further out.
proc long_gate_strip {name side} {
    set x [geo $name x]; set nf [geo $name nf]; set pitch [geo $name pitch]
    set ph [geo $name padhalf]
    set inner [expr {[geo $name yd] + $side * ([geo $name w] / 2.0 + [geo $name gin] + 0.07)}]
    rect m1 [expr {$x - ($nf - 1) / 2.0 * $pitch - $ph}] $inner \
        [expr {$x + ($nf - 1) / 2.0 * $pitch + $ph}] [expr {$inner + $side * 0.23}]
    return [expr {$inner + $side * 0.23}]
}

# x of a finger's gate near the centre, where a leg leaves the strip
proc centre_finger {name} {
    set x [geo $name x]
    return [expr {[geo $name nf] % 2 ? $x : $x + [geo $name pitch] / 2.0}]
}

# Sink and cascode of one segment, one unit wide per finger. The sink's even stripes and guard
# ring are on vss, its odd stripes on the foot. The cascode's odd stripes reach the foot bar
# below its ring by metal1 legs, since a 0.45 um stripe holds one bar only.
proc segment {name bit x nf} {
    set ys $::level(sink)
    set yc $::level(cascode)
    set sink sink$name
    set cascode cascode$name
    mos $sink nfet_01v8 $x $ys 0.9 3 $nf bottom
    set rs [geo $sink rx]
    set left [expr {$x - $rs + 0.085}]
    set right [expr {$x + $rs - 0.085}]
    set yv [expr {$ys - 0.06}]
    set yf [expr {$ys + 0.62}]
    sdbar $sink 0 $yv $left $right
    stack $left $yv 0 2
    stack $right $yv 0 2
    set yg [long_gate_strip $sink -1]
    if {$bit eq "dummy"} {
        # gate, drain and source on vss
        foreach xs [stripes $sink 1] {stripe_via $xs $yv}
        set xg [centre_finger $sink]
        rect m1 [expr {$xg - 0.13}] [ringy $sink -1] [expr {$xg + 0.13}] $yg
        stack $xg [ringy $sink -1] 0 1
        drop vss [expr {$x - 1.0}] $yv
        return
    }
    gate_leg vbn [centre_finger $sink] $yg

    mos $cascode nfet_01v8 $x $yc 0.45 0.5 $nf top
    set rc [geo $cascode rx]
    set xfoot [expr {$x - $rc - 0.8}]
    set xsteer [expr {$x + $rc + 0.8}]
    sdbar $sink 1 $yf $xfoot
    set ycf [expr {$yc - 1.15}]
    foreach xs [stripes $cascode 1] {
        rect m1 [expr {$xs - 0.13}] [expr {$ycf - 0.19}] [expr {$xs + 0.13}] [expr {$yc - 0.3}]
        square via1 $xs $ycf 0.26
    }
    rect m2 [expr {[lindex [stripes $cascode 1] end] + 0.13}] [expr {$ycf - 0.19}] \
        [expr {$xfoot - 0.2}] [expr {$ycf + 0.19}]
    strap m2 $xfoot $yf $ycf
    set yst [expr {$yc - 0.125}]
    sdbar $cascode 0 $yst $xsteer
    drop steer$bit $xsteer $yst
    gate_leg vbnc [centre_finger $cascode] [long_gate_strip $cascode 1]

    # cascode ring, sink sources and sink ring to the vss line
    set xvss [expr {$x - $rc + 0.085}]
    stack $xvss $yc 0 3
    strap m3 $xvss $::level(vss) $yc
    stack $xvss $yv 2 3
    stack $xvss $::level(vss) 2 3
}

# Sink row: a dummy unit at each end, the bits' segments symmetric about the centre
set row {
    dummy 1 5 8 4 4 3 4 5 8 4 4 2 2 1 2 0 1 2 2 4 4 5 8 3 4 4 4 5 8 dummy 1
}
set gap 0.6
set cursor 0.0
array set count {}
foreach {bit nf} $row {
    set rs [ring_half_width 3 $nf]
    set x [expr {$cursor + $rs}]
    if {![info exists count($bit)]} {set count($bit) 0}
    set letter [string index abcd $count($bit)]
    incr count($bit)
    segment $bit$letter $bit $x $nf
    set cursor [expr {$x + $rs + $gap}]
}
set row_end [expr {$cursor - $gap}]

# Band of bit inverters and steering pairs

set band_y $level(band_vss)

# A device of the band with its guard ring's bottom side on the band's vss line
proc band_mos {name kind x w l nf} {
    set ring [expr {$w / 2.0 + ([string match pfet* $kind] ? 0.915 : 0.87)}]
    mos $name $kind $x [expr {$::band_y + $ring - 0.085}] $w $l $nf
}

# Bit inverter: nfet on the left, pfet on the right, drains joined between them
proc inverter {bit x} {
    set n inverter_n$bit
    set p inverter_p$bit
    band_mos $n nfet_01v8 $x 0.42 0.5 1
    set xp [expr {$x + [geo $n rx] + 1.0 + [ring_half_width 0.5 1]}]
    mos $p pfet_01v8 $xp [geo $n y] 0.42 0.5 1
    set y [geo $n y]
    set nleft [expr {$x - [geo $n rx] + 0.085}]
    sdbar $n 0 $y $nleft
    stack $nleft $y 0 2
    stack [expr {$x - [geo $n rx] + 0.4}] $::band_y 0 2
    set pright [expr {$xp + [geo $p rx] - 0.085}]
    sdbar $p 1 $y $pright
    stack $pright $y 0 2
    stack $xp [ringy $p 1] 0 2
    lappend ::reach(vdd) $xp
    set xout [expr {($x + $xp) / 2.0}]
    sdbar $n 1 $y [lindex [stripes $p 0] 0]
    stripe_via [lindex [stripes $p 0] 0] $y
    drop complement$bit $xout $y
    gate_leg trim$bit $x [long_gate_strip $n -1]
    gate_leg trim$bit $xp [long_gate_strip $p -1]
    return [expr {$xp + [geo $p rx]}]
}

# Steering pair at the cursor: steerp on the left with its drain on the first net of drains,
# steern on the right with its drain on the second. Both drain straps rise to the upper output
# line, so voutp and voutn see the same wiring at every pair.
proc steering_pair {bit w nf drains} {
    set p steerp$bit
    set n steern$bit
    set rx [ring_half_width 0.15 $nf]
    set x [expr {$::cursor + 1.0 + 2 * $rx + 0.3}]
    set xp [expr {$x - 0.3 - $rx}]
    set xn [expr {$x + 0.3 + $rx}]
    band_mos $p nfet_01v8 $xp $w 0.15 $nf
    band_mos $n nfet_01v8 $xn $w 0.15 $nf
    set y [geo $p y]
    if {$nf == 1} {
        set ysource $y
        set ydrain $y
        set np 1
    } else {
        set ysource [expr {$y - $w / 2.0 + 0.35}]
        set ydrain [expr {$y + $w / 2.0 - 0.35}]
        set np 0
    }
    set xsp [expr {$xp - $rx - 0.5}]
    set xsn [expr {$xn + $rx + 0.5}]
    set xdp [expr {$x - 0.4}]
    set xdn [expr {$x + 0.4}]
    sdbar $p 0 $ysource $xsp
    sdbar $p 1 $ydrain $xdp
    sdbar $n $np $ysource $xsn
    sdbar $n [expr {1 - $np}] $ydrain $xdn
    drop steer$bit $xsp $ysource
    drop steer$bit $xsn $ysource
    set ytop [expr {max($::level(voutp), $::level(voutn)) + 0.2}]
    foreach xd [list $xdp $xdn] net $drains {
        stack $xd $ydrain 2 3
        strap m3 $xd $ydrain $ytop
        stack $xd $::level($net) 2 3
    }
    foreach net {voutp voutn} {lappend ::reach($net) $xdp $xdn}
    foreach name [list $p $n] gate [list trim$bit complement$bit] {
        if {$nf == 1} {
            # the unused top contact alone is under metal1's minimum area
            set inner [expr {[geo $name yd] + $w / 2.0 + [geo $name gin]}]
            rect m1 [expr {[geo $name x] - 0.145}] $inner [expr {[geo $name x] + 0.145}] [expr {$inner + 0.38}]
        } else {
            gatejoin $name
        }
        gate_leg $gate [centre_finger $name] [gatestrip $name -1]
        stack [expr {[geo $name x] - [geo $name rx] + 0.4}] $::band_y 0 2
    }
    set ::cursor [expr {$xn + $rx + 1.0}]
}

# Inverters at the left end, by the trim ports, then the pairs from the MSB down
set cursor 1.5
foreach bit {5 4 3 2 1 0} {
    set cursor [expr {[inverter $bit [expr {$cursor + [ring_half_width 0.5 1]}]] + 1.2}]
}
steering_pair 5 2 4 {voutp voutn}
steering_pair 4 2 2 {voutp voutn}
steering_pair 3 2 1 {voutp voutn}
steering_pair 2 1 1 {voutp voutn}
steering_pair 1 0.5 1 {voutp voutn}
steering_pair 0 0.42 1 {voutp voutn}
set band_end $cursor

# Lines span the straps and legs of their net and the points given in ::reach beyond them. The
# band's vss line joins the row's vss line at the left edge.
lappend reach(vss) 0.3 0.5
lappend reach(band_vss) 0.5 [expr {$band_end - 0.5}]
drop vss 0.5 $level(band_vss)
foreach net {voutp voutn vbn vbnc vdd trim5 trim4 trim3 trim2 trim1 trim0} {lappend reach($net) 0.3}
foreach net {vss vbn vbnc} {lappend reach($net) $row_end}
foreach net [array names reach] {
    set y $level($net)
    set w [expr {$net eq "vss" ? 0.6 : 0.4}]
    rect m2 [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.2}] [expr {$y - $w / 2.0}] \
        [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.2}] [expr {$y + $w / 2.0}]
}

# Ports in the schematic's order
foreach net {voutp voutn trim5 trim4 trim3 trim2 trim1 trim0 vbn vbnc vdd vss} {
    set y $level($net)
    port_on $net m2 0.05 [expr {$y - 0.15}] 0.55 [expr {$y + 0.15}]
}

select clear
writeall force
gds write trimdac
quit -noprompt
