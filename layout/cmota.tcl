# ==============================================================================
# cmota.tcl -- drawn common-mode OTA from the kit's generators
# ==============================================================================

set topcell cmota
source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The transistors stand in one column: tails at the bottom, the input pair
# above them and the mirror under the VDD rail. The resistor units stand right
# of the column and the divider capacitors right of them. The compensation
# capacitor is on the left, with its zero resistor beside the column, and the
# fast-path capacitor left of it.

set rows [dict create]
load cmota

#       cell           generator      w    l     pattern               gates   x   y
fingers cmota_tail     sg13_lv_nmos   2    0.5   [string repeat L 10]  top     0   3.0
fingers cmota_mirror   sg13_lv_pmos   8    4     LLLL                  bottom  0   52.425
islands cmota_pair     sg13_lv_nmos   5    2     6                     top     0   12.1

# Input pair islands D A B B A D, where A is xm1 and B is xm2. The row is
# mirrored about its centre, so both devices share that centroid.
#       island  gate    left    right
set pair {
        0       VSS     VSS     VSS
        1       CT      s1      dmir
        2       vref    s2      VTRIM
        3       vref    VTRIM   s2
        4       CT      dmir    s1
        5       VSS     VSS     VSS
}

# Resistor units, left to right. The degeneration units stand outside the
# divider, so that every divider unit has a unit on either side.
#       unit    top     bottom
set units {
        rdga    smid    s1
        rd1a    VDD     vrefh
        rd2b    vrefl   VSS
        rd2a    vrefl   vref
        rd1b    vref    vrefh
        rdgb    smid    s2
}

set resistorx      13.45
set resistory      27.14
set resistorpitch  0.98
set headreach      0.24                 ;# head centre beyond the end of a stripe
load cmota_res
box values 0 0 0 0
sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] {w 0.5 l 38.5 nx 6 guard 0 bar 0 doports 0}]
load cmota_rz
box values 0 0 0 0
sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] {w 0.5 l 9.6 guard 0 bar 0 doports 0}]

foreach {name size} {cmota_cc 45 cmota_cr 26} {
    load $name
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $size l $size doports 0]]
}

load cmota
set rzx     -12.0
set rzy     14.21
set ccx     -38.6
set ccy     23.1
set crx     33.6
set cr1y    13.6
set cr2y    41.8
foreach {name x y} [list cmota_res $resistorx $resistory cmota_rz $rzx $rzy cmota_cc $ccx $ccy \
                        cmota_cr $crx $cr1y cmota_cr $crx $cr2y] {
    box values 0 0 0 0
    getcell $name child 0 0 parent ${x}um ${y}um
}
set cffx    {-97.1 -157.3}
set cffy    29.0
mim cmota_cff 57 56 [lindex $cffx 0] $cffy
box values 0 0 0 0
getcell cmota_cff child 0 0 parent [lindex $cffx 1]um ${cffy}um

proc unit_x {k} {
    global resistorx resistorpitch
    return [expr {$resistorx + ($k - 2.5) * $resistorpitch}]
}

# ------------------------------------------------------------------------------
# Rails and lines (Metal3)
# ------------------------------------------------------------------------------

set vss     {0    2.0}
set vbt     {5.6  6.1}
set s2      {6.5  7.0}
set s1      {7.4  7.9}
set ct      {16.3 16.8}
set vref    {17.2 17.7}
set dmir    {18.1 18.6}
set vtrim   {19.0 19.5}
set vdd     {56.4 58.4}
set strap   {17.2 18.2}

set left    -61.7
set right   47.2

rect m3 $left [lindex $vss 0] $right [lindex $vss 1]
rect m3 -12.0 [lindex $vdd 0] $right [lindex $vdd 1]
rect m3 -10.0 [lindex $vbt 0] -2.1 [lindex $vbt 1]
rect m3 -140.0 [lindex $ct 0] 4.6 [lindex $ct 1]
rect m3 -4.6 [lindex $vref 0] [lindex $strap 1] [lindex $vref 1]
rect m3 [expr {[contact_x cmota_mirror 1] - 0.3}] [lindex $dmir 0] 3.4 [lindex $dmir 1]
rect m3 -66.8 [lindex $vtrim 0] [expr {[contact_x cmota_mirror 3] + 0.3}] [lindex $vtrim 1]
rect m3 -2.9 [lindex $s2 0] [expr {[unit_x 5] + 0.2}] [lindex $s2 1]
rect m3 -5.8 [lindex $s1 0] [expr {[unit_x 0] + 0.2}] [lindex $s1 1]

proc line {net} {
    global vss vbt s1 s2 ct vref dmir vtrim vdd smid
    return [set [string tolower $net]]
}

# Stub from a contact at x, y1 to y2 up to a line. Stubs run on Metal2, or on
# Metal4 where they cross a generator's Metal2 gate bar. A stub that starts on
# that bar needs no via at its foot.
proc stub {x y1 y2 net {level 2} {foot 1}} {
    lassign [line $net] low high
    set middle [expr {($low + $high) / 2.0}]
    rect m$level [expr {$x - 0.1}] [expr {min($y1, $middle)}] [expr {$x + 0.1}] [expr {max($y2, $middle)}]
    if {$foot < $level} {
        via $foot $level [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    }
    if {$level == 2} {
        via 2 3 [expr {$x - 0.1}] [expr {$middle - 0.1}] [expr {$x + 0.1}] [expr {$middle + 0.1}]
    } else {
        via 3 4 [expr {$x - 0.1}] [expr {$middle - 0.1}] [expr {$x + 0.1}] [expr {$middle + 0.1}]
    }
}

# ------------------------------------------------------------------------------
# Tails
# ------------------------------------------------------------------------------
# Both stacks share one row of ten fingers, VSS in the middle contact.

set yc [row cmota_tail yc]
set low [expr {$yc - 0.5}]
set high [expr {$yc + 0.7}]
stub [contact_x cmota_tail 0] $low $high s1 4
stub [contact_x cmota_tail 10] $low $high s2 4
set pad [row cmota_tail pad]
stub [gate_x cmota_tail 2] $pad $pad VBT 2 2

set ring [expr {[row cmota_tail y0] - [row cmota_tail ringy]}]
rect m1 -0.13 $ring 0.13 [expr {$yc - 0.9}]
via 1 3 -4.0 [expr {$ring - 0.1}] 4.0 [expr {$ring + 0.1}]

# Pair ring joined to the tail ring
set top [expr {[row cmota_tail y0] + [row cmota_tail ringy]}]
set bottom [expr {[row cmota_pair y0] - [row cmota_pair ringy]}]
foreach x {-3.3 3.3} {
    rect m1 [expr {$x - 0.25}] [expr {$top - 0.1}] [expr {$x + 0.25}] [expr {$bottom + 0.1}]
}

# ------------------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------------------

set yc [row cmota_pair yc]
set pad [row cmota_pair pad]
set ringtop [expr {[row cmota_pair y0] + [row cmota_pair ringy]}]
set ringbottom [expr {[row cmota_pair y0] - [row cmota_pair ringy]}]
set upper [list [expr {$yc + 0.8}] [expr {$yc + 2.2}]]
set lower [list [expr {$yc - 2.2}] [expr {$yc - 0.8}]]

foreach {island gate leftnet rightnet} $pair {
    set x [island_x cmota_pair $island]
    if {$gate eq "VSS"} {
        rect m1 [expr {$x - 0.5}] [expr {$pad + 0.05}] [expr {$x + 0.5}] [expr {$ringtop + 0.1}]
    } else {
        stub $x [expr {$pad - 0.1}] [expr {$pad + 0.1}] $gate
    }
    foreach side {-1 1} net [list $leftnet $rightnet] {
        set cx [island_contact cmota_pair $island $side]
        switch $net {
            VSS         { rect m1 [expr {$cx - 0.13}] [expr {$ringbottom - 0.1}] [expr {$cx + 0.13}] [expr {$yc - 2.3}] }
            s1 - s2     { stub $cx {*}$lower $net }
            default     { stub $cx {*}$upper $net }
        }
    }
}

# ------------------------------------------------------------------------------
# Mirror
# ------------------------------------------------------------------------------
# xm3 on the left two fingers and xm4 on the right two, drains on contacts
# 1 and 3 and VDD on the others. The gates join dmir on Metal2 below the row.

set yc [row cmota_mirror yc]
set pad [row cmota_mirror pad]
set ring [expr {[row cmota_mirror y0] + [row cmota_mirror ringy]}]
foreach k {0 2 4} {
    set x [contact_x cmota_mirror $k]
    rect m1 [expr {$x - 0.13}] [expr {$yc + 3.9}] [expr {$x + 0.13}] $ring
}
via 1 3 -1.5 [expr {$ring - 0.1}] 1.5 [expr {$ring + 0.1}]

foreach {k net} {1 dmir 3 vtrim} {
    set x [contact_x cmota_mirror $k]
    via 1 4 [expr {$x - 0.1}] [expr {$yc - 3.5}] [expr {$x + 0.1}] [expr {$yc - 2.5}]
    rect m4 [expr {$x - 0.25}] [lindex [line $net] 0] [expr {$x + 0.25}] [expr {$yc - 2.5}]
    via 3 4 [expr {$x - 0.15}] [expr {[lindex [line $net] 0] + 0.1}] [expr {$x + 0.15}] [expr {[lindex [line $net] 1] - 0.1}]
}
set cx [contact_x cmota_mirror 1]
rect m2 [expr {[contact_x cmota_mirror 0] - 0.38}] [expr {$pad - 0.145}] [expr {[contact_x cmota_mirror 4] + 0.38}] [expr {$pad + 0.145}]
rect m2 [expr {$cx - 0.13}] [expr {$pad - 0.145}] [expr {$cx + 0.13}] [expr {$yc - 3.4}]

# ------------------------------------------------------------------------------
# Resistor units
# ------------------------------------------------------------------------------
# Heads are the generator's Metal2 pads, each under the minimum Metal2 area,
# so every head taken up is grown. Risers stay on Metal2 and lines across the
# row on Metal3.

set headtop     [expr {$resistory + 38.5 / 2 + $headreach}]
set headbottom  [expr {$resistory - 38.5 / 2 - $headreach}]
set smid        [list [expr {$headtop + 1.1}] [expr {$headtop + 1.6}]]
set vrefh       $s1
set vreftop     [list [expr {$headtop - 0.25}] [expr {$headtop + 0.25}]]

rect m3 [expr {[unit_x 1] - 0.2}] [lindex $vrefh 0] [expr {[unit_x 4] + 0.2}] [lindex $vrefh 1]
rect m3 [expr {[unit_x 0] - 0.2}] [lindex $smid 0] [expr {[unit_x 5] + 0.2}] [lindex $smid 1]
rect m3 [expr {[unit_x 4] - 0.2}] [lindex $vreftop 0] [lindex $strap 1] [lindex $vreftop 1]
rect m2 [expr {[unit_x 2] - 0.18}] [expr {$headtop - 0.18}] [expr {[unit_x 3] + 0.18}] [expr {$headtop + 0.18}]

proc riser {x y span} {
    set middle [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
    rect m2 [expr {$x - 0.18}] [expr {min($y, $middle) - 0.25}] [expr {$x + 0.18}] [expr {max($y, $middle) + 0.25}]
    via 2 3 [expr {$x - 0.1}] [expr {$middle - 0.1}] [expr {$x + 0.1}] [expr {$middle + 0.1}]
}

set k 0
foreach {unit topnet bottomnet} $units {
    set x [unit_x $k]
    foreach y [list $headtop $headbottom] net [list $topnet $bottomnet] {
        switch $net {
            vrefl       { }
            s1 - vrefh  { riser $x $y [list $y $y] }
            vref        { riser $x $y [expr {$y == $headtop ? [list $y $y] : $vref}] }
            default     { riser $x $y [line $net] }
        }
    }
    incr k
}

# ------------------------------------------------------------------------------
# Divider capacitors
# ------------------------------------------------------------------------------
# xcr1 stands below with its top plate on vref, and xcr2 above with its bottom
# plate on vref. Both reach the vref strap on Metal4, left of the plates.

rect m4 [lindex $strap 0] [lindex $vref 0] [lindex $strap 1] [lindex $vreftop 1]
foreach span [list $vref $vreftop] {
    via 3 4 [expr {[lindex $strap 0] + 0.1}] [expr {[lindex $span 0] + 0.1}] [expr {[lindex $strap 1] - 0.1}] [expr {[lindex $span 1] - 0.1}]
}

# xcr1 top plate out on TopMetal1 to a Metal5 landing on the strap
set x1 [expr {[lindex $strap 0] - 0.3}]
set x2 [expr {$crx - 14.2}]
rect m6 $x1 19.8 [expr {$crx - 12.0}] 22.2
rect m5 $x1 19.8 $x2 22.2
via 5 6 [expr {$x1 + 0.4}] 20.4 [expr {$x2 - 0.5}] 21.6
via 4 5 [expr {[lindex $strap 0] + 0.1}] 20.2 [expr {[lindex $strap 1] - 0.1}] 21.8

# xcr2 bottom plate out on Metal5
rect m5 $x1 40.0 [expr {$crx - 13.0}] 42.0
via 4 5 [expr {[lindex $strap 0] + 0.1}] 40.2 [expr {[lindex $strap 1] - 0.1}] 41.8

# xcr2 top plate up to the VDD rail
rect m6 [expr {$crx - 4.0}] [expr {$cr2y + 12.0}] [expr {$crx + 4.0}] [lindex $vdd 1]
rect m5 [expr {$crx - 4.0}] 55.9 [expr {$crx + 4.0}] [lindex $vdd 1]
via 5 6 [expr {$crx - 3.4}] 56.5 [expr {$crx + 3.4}] 57.8
via 3 5 [expr {$crx - 3.8}] [expr {[lindex $vdd 0] + 0.1}] [expr {$crx + 3.8}] [expr {[lindex $vdd 1] - 0.1}]

# Bottom plates of xcr1 and xcc down to the VSS rail
foreach x [list [expr {$crx - 10}] $crx [expr {$crx + 10}] [expr {$ccx - 17}] $ccx [expr {$ccx + 17}]] {
    via 3 5 [expr {$x - 1.4}] 0.3 [expr {$x + 1.4}] 1.7
}

# ------------------------------------------------------------------------------
# Compensation
# ------------------------------------------------------------------------------
# xrz's upper head is on VTRIM; its lower head reaches xcc's top plate through
# a Metal5 landing beside the plate.

set rzhead [expr {$rzy + 9.6 / 2 + $headreach}]
rect m2 [expr {$rzx - 0.18}] [expr {$rzhead - 0.25}] [expr {$rzx + 0.18}] [expr {$rzhead + 0.25}]
via 2 3 [expr {$rzx - 0.1}] [expr {$rzhead - 0.1}] [expr {$rzx + 0.1}] [expr {$rzhead + 0.1}]
set rzfoot [expr {$rzy - 9.6 / 2 - $headreach}]
rect m2 [expr {$rzx - 0.18}] [expr {$rzfoot - 0.25}] [expr {$rzx + 0.18}] [expr {$rzfoot + 0.25}]
via 2 5 [expr {$rzx - 0.2}] [expr {$rzfoot - 0.2}] [expr {$rzx + 0.2}] [expr {$rzfoot + 0.2}]
rect m5 -15.0 [expr {$rzfoot - 1.2}] [expr {$rzx + 0.4}] [expr {$rzfoot + 1.2}]
rect m6 [expr {$ccx + 22.0}] [expr {$rzfoot - 1.2}] -12.9 [expr {$rzfoot + 1.2}]
via 5 6 -14.6 [expr {$rzfoot - 0.6}] -13.4 [expr {$rzfoot + 0.6}]

# ------------------------------------------------------------------------------
# Fast path
# ------------------------------------------------------------------------------
# Two plates, each under the largest MIM device that the rules allow. Their
# bottom plates sit on CT, whose line runs on under xcc to a via stack inside
# each plate. The top plates join across their gap, and reach VTRIM through a
# Metal5 landing between xcc and the fast-path plates.

foreach x {-76.0 -136.0} {
    rect m3 [expr {$x - 4.0}] 15.8 [expr {$x + 4.0}] 17.3
    via 3 5 [expr {$x - 3.6}] 16.0 [expr {$x + 3.6}] 17.1
}
rect m6 -129.3 24.0 -125.1 34.0
rect m6 -69.4 17.6 -64.0 21.0
rect m5 -66.8 17.6 -64.0 21.0
via 5 6 -66.2 18.2 -64.6 20.4
rect m3 -66.8 18.4 -64.0 20.1
via 3 5 -66.4 18.6 -64.4 19.9

# ------------------------------------------------------------------------------
# Ports and inner nets
# ------------------------------------------------------------------------------

pin VDD     m3  -12.0  [lindex $vdd 0]    -10.0  [lindex $vdd 1]
pin VSS     m3  $left  [lindex $vss 0]    [expr {$left + 2}] [lindex $vss 1]
pin VBT     m3  -10.0  [lindex $vbt 0]    -8.5   [lindex $vbt 1]
pin CT      m3  -10.0  [lindex $ct 0]     -8.5   [lindex $ct 1]
pin VTRIM   m3  -11.0  [lindex $vtrim 0]  -9.5   [lindex $vtrim 1]

foreach {net layer x1 y1 x2 y2} [list \
        vref  m3  5.0  [lindex $vref 0]  6.0  [lindex $vref 1] \
        dmir  m3  -3.0 [lindex $dmir 0]  -2.0 [lindex $dmir 1] \
        s1    m3  7.0  [lindex $s1 0]    8.0  [lindex $s1 1] \
        s2    m3  7.0  [lindex $s2 0]    8.0  [lindex $s2 1] \
        smid  m3  [unit_x 1] [lindex $smid 0] [unit_x 2] [lindex $smid 1] \
        vrefh m3  [unit_x 2] [lindex $s1 0]   [unit_x 3] [lindex $s1 1] \
        vrefl m2  [unit_x 2] [expr {$headtop - 0.1}] [unit_x 3] [expr {$headtop + 0.1}] \
        vcc   m5  -13.0 [expr {$rzfoot - 0.5}] -12.6 [expr {$rzfoot + 0.5}]] {
    area $x1 $y1 $x2 $y2
    label $net c $layer
}

# Magic writes no EXTBlock over the resistors, so make layout adds it after
gds write cmota.gds
quit -noprompt
