# ==============================================================================
# draw.tcl -- drawing helpers shared by the layout scripts
# ==============================================================================

# A script sets topcell to its cell's name, then sources this file.

drc off

# The kit's via helpers read the box in internal units
units internal

# ------------------------------------------------------------------------------
# Drawing helpers (um)
# ------------------------------------------------------------------------------

proc grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc area {x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc via {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        area $x1 $y1 $x2 $y2
        sg13g2::via${level}_draw
    }
}

proc pin {name layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# A cap_cmim of w by l um in a cell of its own, its origin placed at x, y
proc mim {name w l x y} {
    global topcell
    load $name
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l doports 0]]
    load $topcell
    box values 0 0 0 0
    getcell $name child 0 0 parent ${x}um ${y}um
}

# ------------------------------------------------------------------------------
# Rows between two rails
# ------------------------------------------------------------------------------
# PMOS rows hang from a rail at y = top and NMOS rows stand on one at y = 0,
# with gate tracks on Metal3 between them. A track is 0.24 um wide about its y.

proc hang {w} {
    global top
    return [expr {$top - ($w + 1.95) / 2.0}]
}

proc stand {w} {
    return [expr {($w + 1.95) / 2.0}]
}

proc track {y} {
    return [list [expr {$y - 0.12}] [expr {$y + 0.12}]]
}

# Strap ends on a track, where its via takes the track's full height
proc landing {track} {
    set middle [expr {([lindex $track 0] + [lindex $track 1]) / 2.0}]
    return [list [expr {$middle - 0.2}] [expr {$middle + 0.2}]]
}

# ------------------------------------------------------------------------------
# Finger arrays
# ------------------------------------------------------------------------------
# One generator call draws a whole row of unit fingers in a guard ring. Each
# letter of a pattern is one finger. L marks a leg, whose gates the generator
# joins, and D a dummy with every terminal on the ring's net. Other letters
# name the gate rail of the finger. Extra generator parameters, if given,
# override the row's own.

proc rule {key} {
    return [dict get $sg13g2::ruleset $key]
}

proc fingers {name kind w l pattern side x0 y0 {extra {}}} {
    global rows topcell
    set nf      [string length $pattern]
    set legs    [expr {[string index $pattern 0] eq "L"}]
    set top     [expr {$side eq "top"}]
    # The ring stands 0.7 um off the core. At the generator's own distance its
    # implant came within 0.3 um of the gate ends that carry no contact.
    set params  [dict create w $w l $l nf $nf guard 1 gate_ring 0 set_y_to_guard 0.7 doports 0 \
                     viasrc 0 viadrn 0 \
                     conn_gates $legs topc $top botc [expr {!$top}]]
    load $name
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $params $extra]
    load $topcell
    box values 0 0 0 0
    getcell $name child 0 0 parent ${x0}um ${y0}um

    # Placement of the generator's shapes, from the kit's rules
    set pitch   [expr {$l + 2 * [rule gate_to_diffcont]}]
    set head    [expr {[rule gate_to_polycont] + [rule poly_surround] + [rule contact_size] / 2.0}]
    set shift   [expr {($head - [rule gate_extension]) / 2.0}]
    set sign    [expr {$top ? 1 : -1}]
    set yc      [expr {$y0 - $sign * $shift}]
    set core    [expr {($nf - 1) * $pitch + $pitch + [rule contact_size] + 2 * [rule diff_surround]}]
    set ringx   [expr {($core + 2 * ([rule diff_spacing] + [rule diff_surround]) + [rule contact_size]) / 2.0}]
    set ringy   [expr {($w + [rule gate_extension] + $head + 1.4) / 2.0}]
    dict set rows $name [dict create nf $nf pitch $pitch x0 $x0 y0 $y0 yc $yc w $w side $sign \
        pad [expr {$yc + $sign * ($w / 2.0 + [rule gate_to_polycont])}] \
        ringx $ringx ringy $ringy pattern $pattern]
}

proc row {name key} {
    global rows
    return [dict get $rows $name $key]
}

proc contact_x {name k} {
    return [expr {[row $name x0] + ($k - [row $name nf] / 2.0) * [row $name pitch]}]
}

proc gate_x {name i} {
    return [expr {[row $name x0] + ($i + 0.5 - [row $name nf] / 2.0) * [row $name pitch]}]
}

# Sources sit on even contacts in a leg and on odd ones between dummies, so
# the outer contacts are always sources.
proc is_source {name k} {
    set nf [row $name nf]
    if {[string index [row $name pattern] 0] ne "D"} {
        return [expr {$k % 2 == 0}]
    }
    return [expr {$k == 0 || $k == $nf || $k % 2 == 1}]
}

# Source and drain buses on Metal3, one half of the diffusion each. Each
# contact is taken up only under its own bus, because full-height Metal2 on
# every contact doubled the coupling between source and drain.
proc buses {name upper lower} {
    set yc   [row $name yc]
    set half [expr {[row $name w] / 2.0}]
    set left [expr {[contact_x $name 0] - 0.2}]
    set right [expr {[contact_x $name [row $name nf]] + 0.2}]
    rect m3 $left [expr {$yc + 0.3}] $right [expr {$yc + $half - 0.1}]
    rect m3 $left [expr {$yc - $half + 0.1}] $right [expr {$yc - 0.3}]
    for {set k 0} {$k <= [row $name nf]} {incr k} {
        set x [contact_x $name $k]
        set net [expr {[is_source $name $k] ? "source" : "drain"}]
        if {$net eq $upper} {
            via 1 3 [expr {$x - 0.1}] [expr {$yc + 0.45}] [expr {$x + 0.1}] [expr {$yc + $half - 0.4}]
        } else {
            via 1 3 [expr {$x - 0.1}] [expr {$yc - $half + 0.4}] [expr {$x + 0.1}] [expr {$yc - 0.45}]
        }
    }
}

proc bus_y {name half} {
    set yc [row $name yc]
    set w2 [expr {[row $name w] / 2.0}]
    if {$half eq "upper"} {
        return [list [expr {$yc + 0.3}] [expr {$yc + $w2 - 0.1}]]
    }
    return [list [expr {$yc - $w2 + 0.1}] [expr {$yc - 0.3}]]
}

# Source contacts joined to the ring on the side away from the gate contacts,
# which ties the ring (and for a PMOS its well) to the source net.
proc tie_sources {name} {
    set yc    [row $name yc]
    set reach [expr {[row $name y0] - [row $name side] * [row $name ringy]}]
    set end   [expr {$yc - [row $name side] * ([row $name w] / 2.0 - 0.1)}]
    for {set k 0} {$k <= [row $name nf]} {incr k} {
        if {[is_source $name $k]} {
            set x [contact_x $name $k]
            rect m1 [expr {$x - 0.13}] [expr {min($reach, $end)}] [expr {$x + 0.13}] [expr {max($reach, $end)}]
        }
    }
}

# Gate stubs on Metal2 from each finger's contact to its rail on Metal3
proc gate_stubs {name rails} {
    set pad [row $name pad]
    set pattern [row $name pattern]
    for {set i 0} {$i < [string length $pattern]} {incr i} {
        set x [gate_x $name $i]
        lassign [dict get $rails [string index $pattern $i]] low high
        set middle [expr {($low + $high) / 2.0}]
        rect m2 [expr {$x - 0.1}] [expr {min($pad, $middle)}] [expr {$x + 0.1}] [expr {max($pad, $middle)}]
        via 2 3 [expr {$x - 0.1}] [expr {$middle - 0.1}] [expr {$x + 0.1}] [expr {$middle + 0.1}]
    }
}

proc strap {x1 x2 y1 y2} {
    rect m4 $x1 [lindex $y1 0] $x2 [lindex $y2 1]
    foreach span [list $y1 $y2] {
        via 3 4 [expr {$x1 + 0.1}] [expr {[lindex $span 0] + 0.1}] [expr {$x2 - 0.1}] [expr {[lindex $span 1] - 0.1}]
    }
}

# ------------------------------------------------------------------------------
# Island rows
# ------------------------------------------------------------------------------
# One generator call draws a row of single-finger devices, each on its own
# diffusion, in one guard ring. Devices whose sources and drains all differ
# (a degenerated pair) can then alternate along one row. The gates stay
# apart, each with its own contact on one side and no via, so that Metal2
# from the sources and drains can pass beside the gate contacts.

proc islands {name kind w l count side x0 y0} {
    global rows topcell
    set top     [expr {$side eq "top"}]
    set params  [dict create w $w l $l nf $count guard 1 gate_ring 0 set_y_to_guard 0.7 doports 0 \
                     viasrc 0 viadrn 0 viagate 0 doverlap 0 conn_gates 0 topc $top botc [expr {!$top}]]
    load $name
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $params]
    load $topcell
    box values 0 0 0 0
    getcell $name child 0 0 parent ${x0}um ${y0}um

    # Placement of the generator's shapes, from the kit's rules
    set reach   [expr {$l / 2.0 + [rule gate_to_diffcont]}]
    set island  [expr {2 * $reach + [rule contact_size] + 2 * [rule diff_surround]}]
    set pitch   [expr {$island + [rule diff_spacing]}]
    set head    [expr {[rule gate_to_polycont] + [rule poly_surround] + [rule contact_size] / 2.0}]
    set shift   [expr {($head - [rule gate_extension]) / 2.0}]
    set sign    [expr {$top ? 1 : -1}]
    set yc      [expr {$y0 - $sign * $shift}]
    set core    [expr {($count - 1) * $pitch + $island}]
    set ringx   [expr {($core + 2 * ([rule diff_spacing] + [rule diff_surround]) + [rule contact_size]) / 2.0}]
    set ringy   [expr {($w + [rule gate_extension] + $head + 1.4) / 2.0}]
    dict set rows $name [dict create nf $count pitch $pitch reach $reach x0 $x0 y0 $y0 yc $yc w $w \
        side $sign pad [expr {$yc + $sign * ($w / 2.0 + [rule gate_to_polycont])}] \
        ringx $ringx ringy $ringy pattern ""]
}

proc island_x {name i} {
    return [expr {[row $name x0] + ($i - ([row $name nf] - 1) / 2.0) * [row $name pitch]}]
}

# Contact of island i on side -1 (left) or 1 (right)
proc island_contact {name i side} {
    return [expr {[island_x $name $i] + $side * [row $name reach]}]
}

# ------------------------------------------------------------------------------
# Contacts with nets of their own
# ------------------------------------------------------------------------------
# A row whose contacts carry more than a source and a drain net lists one net
# a contact ("-" for none) and gives each net a Metal3 lane inside the
# diffusion. Each contact is taken up only under its own lane.

proc lane {name half index count} {
    lassign [bus_y $name $half] low high
    set pitch [expr {($high - $low + 0.3) / $count}]
    set bottom [expr {$low + $index * $pitch}]
    return [list $bottom [expr {$bottom + $pitch - 0.3}]]
}

proc lanes {name nets spans} {
    dict for {net span} $spans {
        lassign $span low high
        set xs {}
        for {set k 0} {$k <= [row $name nf]} {incr k} {
            if {[lindex $nets $k] ne $net} continue
            set x [contact_x $name $k]
            via 1 3 [expr {$x - 0.1}] [expr {$low + 0.1}] [expr {$x + 0.1}] [expr {$high - 0.1}]
            lappend xs $x
        }
        rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] $low [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $high
    }
}

# Chosen contacts joined to the ring, as tie_sources does
proc tie {name contacts} {
    set yc    [row $name yc]
    set reach [expr {[row $name y0] - [row $name side] * [row $name ringy]}]
    set end   [expr {$yc - [row $name side] * ([row $name w] / 2.0 - 0.1)}]
    foreach k $contacts {
        set x [contact_x $name $k]
        rect m1 [expr {$x - 0.13}] [expr {min($reach, $end)}] [expr {$x + 0.13}] [expr {max($reach, $end)}]
    }
}

# Via stack on the joined gate bar of a leg row, from Metal2 up to a level.
# The bar is widened to the via pads' height over its whole length, so that
# the tap leaves no notch, and each metal of the stack keeps its minimum area.
proc gate_tap {name x1 x2 level} {
    set pad [row $name pad]
    rect m2 [expr {[contact_x $name 0] - 0.1}] [expr {$pad - 0.145}] [expr {[contact_x $name [row $name nf]] + 0.1}] [expr {$pad + 0.145}]
    via 2 $level $x1 [expr {$pad - 0.1}] $x2 [expr {$pad + 0.1}]
    for {set metal 3} {$metal < $level} {incr metal} {
        rect m$metal [expr {$x1 - 0.2}] [expr {$pad - 0.1}] [expr {$x2 + 0.2}] [expr {$pad + 0.1}]
    }
}

# Via stack on the upper or lower side of a ring, for a ring whose net is not
# its sources'
proc ring_tap {name half x1 x2 level} {
    set sign [expr {$half eq "upper" ? 1 : -1}]
    set y [expr {[row $name y0] + $sign * [row $name ringy]}]
    rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    via 1 $level $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

# ------------------------------------------------------------------------------
# Resistor arrays
# ------------------------------------------------------------------------------
# One generator call draws a row of equal rppd stripes, each a resistor of its
# own with a Metal2 head at either end, 0.48 um apart as rppd_draw sets them.
# Strings are joined head to head.

proc stripes {name w l nx x0 y0} {
    global arrays topcell
    set params [dict create w $w l $l nx $nx guard 0 bar 0 doports 0]
    load $name
    box values 0 0 0 0
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] $params]
    load $topcell
    box values 0 0 0 0
    getcell $name child 0 0 parent ${x0}um ${y0}um
    dict set arrays $name [dict create w $w l $l nx $nx x0 $x0 y0 $y0 \
        pitch [expr {$w + 0.48}]]
}

proc stripe {name key} {
    global arrays
    return [dict get $arrays $name $key]
}

proc stripe_x {name k} {
    return [expr {[stripe $name x0] + ($k - ([stripe $name nx] - 1) / 2.0) * [stripe $name pitch]}]
}

# Metal2 head at the top or bottom of every stripe
proc head_y {name side} {
    set y0 [stripe $name y0]
    set inner [expr {[stripe $name l] / 2.0 + 0.055}]
    set outer [expr {[stripe $name l] / 2.0 + 0.425}]
    if {$side eq "top"} {
        return [list [expr {$y0 + $inner}] [expr {$y0 + $outer}]]
    }
    return [list [expr {$y0 - $outer}] [expr {$y0 - $inner}]]
}

# A point on a head, inset from the stripe's left or right end
proc head_x {name k end inset} {
    set half [expr {[stripe $name w] / 2.0}]
    set sign [expr {$end eq "left" ? -1 : 1}]
    return [expr {[stripe_x $name $k] + $sign * ($half - $inset)}]
}

# Heads joined on a Metal3 track, each by a Metal2 stub at its x. A head is
# {array stripe side x}.
proc link {track heads} {
    lassign $track low high
    set xs {}
    foreach head $heads {
        lassign $head name k side x
        lassign [head_y $name $side] h1 h2
        rect m2 [expr {$x - 0.2}] [expr {min($h1, $low)}] [expr {$x + 0.2}] [expr {max($h2, $high)}]
        via 2 3 [expr {$x - 0.2}] [expr {$low + 0.05}] [expr {$x + 0.2}] [expr {$high - 0.05}]
        lappend xs $x
    }
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] $low [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $high
}

# Via stack on a head, from Metal2 up to a level
proc head_tap {name side x1 x2 level} {
    lassign [head_y $name $side] h1 h2
    via 2 $level $x1 [expr {$h1 + 0.085}] $x2 [expr {$h2 - 0.085}]
    for {set metal 3} {$metal < $level} {incr metal} {
        rect m$metal [expr {$x1 - 0.045}] $h1 [expr {$x2 + 0.045}] $h2
    }
}

# ------------------------------------------------------------------------------
# Small rows
# ------------------------------------------------------------------------------

# Gates of one row on separate nets at the 0.51 um pitch of minimum length. The
# generator's own gate vias grow their Metal1 sideways to the minimum area and
# leave 0.08 um between pads, so such rows are drawn with {viagate 0} and each
# gate is taken up here on a pad that reaches away from the diffusion.
proc gate_pads {name} {
    set pad  [row $name pad]
    set side [row $name side]
    for {set i 0} {$i < [row $name nf]} {incr i} {
        set x [gate_x $name $i]
        set y1 [expr {$pad - $side * 0.105}]
        set y2 [expr {$pad + $side * 0.305}]
        rect m1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
        set y1 [expr {$pad + $side * 0.1 - 0.11}]
        via 1 2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] [expr {$y1 + 0.22}]
    }
}

# One Metal2 stub from a gate at x to the middle of its rail on Metal3
proc gate_to_rail {name x rail} {
    set pad [row $name pad]
    lassign $rail low high
    set middle [expr {($low + $high) / 2.0}]
    rect m2 [expr {$x - 0.1}] [expr {min($pad, $middle)}] [expr {$x + 0.1}] [expr {max($pad, $middle)}]
    via 2 3 [expr {$x - 0.1}] [expr {$middle - 0.1}] [expr {$x + 0.1}] [expr {$middle + 0.1}]
}


# Metal3 line between y1 and y2 over the listed contacts, each taken up to it.
# The vias stay 0.05 um inside the contact's Metal1, and each Metal2 landing is
# made at least 0.5 um tall for the Metal2 minimum area.
proc bus {name contacts y1 y2} {
    set yc     [row $name yc]
    set reach  [expr {[row $name w] / 2.0 - 0.12}]
    set low    [expr {max($y1 + 0.15, $yc - $reach)}]
    set high   [expr {min($y2 - 0.15, $yc + $reach)}]
    set middle [expr {($low + $high) / 2.0}]
    set half   [expr {max(($high - $low) / 2.0 + 0.045, 0.25)}]
    set xs     [lmap k $contacts {contact_x $name $k}]
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] $y1 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $y2
    foreach x $xs {
        via 1 3 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
        rect m2 [expr {$x - 0.145}] [expr {$middle - $half}] [expr {$x + 0.145}] [expr {$middle + $half}]
    }
}

# One side of a row's ring (top or bottom) taken up to a Metal3 rail over it,
# through a via stack every micron on a widened ring with a Metal2 strip
proc ring_taps {name edge} {
    set y  [expr {[row $name y0] + ($edge eq "top" ? 1 : -1) * [row $name ringy]}]
    set x1 [expr {[row $name x0] - [row $name ringx]}]
    set x2 [expr {[row $name x0] + [row $name ringx]}]
    rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    set count [expr {int(($x2 - $x1 - 0.4) / 1.0)}]
    set step  [expr {($x2 - $x1 - 0.4) / max($count, 1)}]
    for {set i 0} {$i <= $count} {incr i} {
        set x [expr {$x1 + 0.2 + $i * $step}]
        via 1 3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}
