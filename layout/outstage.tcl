# ==============================================================================
# outstage.tcl -- drawn output stage from the kit's generators
# ==============================================================================

set topcell outstage
source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# MN, MNT and MNH share one row of 5 um fingers, ATHA five times and then
# mirrored, so MN and each trim half have the row's centre as centroid.

set pattern_mp  D[string repeat P 40]D
set pattern_mn  D[string repeat ATHA 5][string repeat AHTA 5]D

set rows [dict create]
load outstage

#       cell           generator      w    l     pattern                  gates   x      y
fingers outstage_mp    sg13_lv_pmos   10   0.3   $pattern_mp              top     0      59.3
fingers outstage_pa    sg13_lv_pmos   10   0.13  [string repeat L 30]     bottom  -9.3   43.1
fingers outstage_pb    sg13_lv_pmos   10   0.13  [string repeat L 30]     bottom  9.3    43.1
fingers outstage_na    sg13_lv_nmos   10   0.13  [string repeat L 20]     top     -7.0   22.9
fingers outstage_nb    sg13_lv_nmos   10   0.13  [string repeat L 20]     top     7.0    22.9
fingers outstage_mn    sg13_lv_nmos   5    0.3   $pattern_mn              bottom  0      10.75

# Back-termination stripes in the order OUTP OUTN OUTN OUTP, centre tap below
load outstage_rt
box values 0 0 0 0
sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] {w 5 l 1.65 nx 4 guard 0 bar 0 doports 0}]
load outstage_cct
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 50 l 50 doports 0}]

load outstage
set yr   32.3
set capx 47.1
set capy 30.1
box values 0 0 0 0
getcell outstage_rt child 0 0 parent 0um ${yr}um
box values 0 0 0 0
getcell outstage_cct child 0 0 parent ${capx}um ${capy}um

# ------------------------------------------------------------------------------
# Rails (Metal3)
# ------------------------------------------------------------------------------

set vdd     {67.8 73.8}
set vbp     {66.3 66.9}
set vbn     {5.6  6.2}
set vtrim   {4.5  5.1}
set vtrimh  {3.4  4.0}
set vss     {-3.5 2.5}

rect m3 -19 [lindex $vdd 0] 19 [lindex $vdd 1]
rect m3 -19 [lindex $vbp 0] [expr {[gate_x outstage_mp 40] + 0.3}] [lindex $vbp 1]
foreach rail [list $vbn $vtrim $vtrimh] {
    rect m3 -19 [lindex $rail 0] [expr {[gate_x outstage_mn 40] + 0.3}] [lindex $rail 1]
}
rect m3 -19 [lindex $vss 0] [expr {$capx + 25.6}] [lindex $vss 1]

# ------------------------------------------------------------------------------
# Current sources
# ------------------------------------------------------------------------------

buses outstage_mp source drain
tie_sources outstage_mp
gate_stubs outstage_mp [dict create P $vbp D $vdd]

buses outstage_mn drain source
tie_sources outstage_mn
gate_stubs outstage_mn [dict create A $vbn T $vtrim H $vtrimh D $vss]

# ------------------------------------------------------------------------------
# Legs
# ------------------------------------------------------------------------------
# P legs take TOP on the upper bus and their output on the lower one. N legs
# take the output above and BOT below.

foreach name {outstage_pa outstage_pb} {
    buses $name source drain
    tie_sources $name
}
foreach name {outstage_na outstage_nb} {
    buses $name drain source
}

# Gate bars out to the cell's sides
foreach {name net edge} {outstage_pa GPA -19 outstage_pb GPB 19 outstage_na GNA -19 outstage_nb GNB 19} {
    set pad [row $name pad]
    set side [row $name side]
    set inner [expr {$edge < 0 ? [gate_x $name [expr {[row $name nf] - 1}]] : [gate_x $name 0]}]
    rect m2 [expr {min($edge, $inner)}] [expr {$pad - 0.1}] [expr {max($edge, $inner)}] [expr {$pad + 0.1}]
    set outer [expr {$pad + $side * 0.4}]
    set tip [expr {$edge < 0 ? $edge + 1.5 : $edge - 1.5}]
    rect m2 [expr {min($edge, $tip)}] [expr {min($pad, $outer)}] [expr {max($edge, $tip)}] [expr {max($pad, $outer)}]
    pin $net m2 [expr {min($edge, $tip)}] [expr {min($pad, $outer)}] [expr {max($edge, $tip)}] [expr {max($pad, $outer)}]
}

# ------------------------------------------------------------------------------
# Straps (Metal4)
# ------------------------------------------------------------------------------

foreach {x1 x2} {-12 -9.5  -4.5 -2  2 4.5  9.5 12} {
    strap $x1 $x2 [bus_y outstage_mp upper] $vdd
    strap $x1 $x2 $vss [bus_y outstage_mn lower]
}
foreach {x1 x2} {-14 -11.5  -7 -4.5} {
    strap $x1 $x2 [bus_y outstage_pa upper] [bus_y outstage_mp lower]
}
foreach {x1 x2} {4.5 7  11.5 14} {
    strap $x1 $x2 [bus_y outstage_pb upper] [bus_y outstage_mp lower]
}
foreach {x1 x2} {-11.5 -9  -5 -2.5} {
    strap $x1 $x2 [bus_y outstage_mn upper] [bus_y outstage_na lower]
}
foreach {x1 x2} {2.5 5  9 11.5} {
    strap $x1 $x2 [bus_y outstage_mn upper] [bus_y outstage_nb lower]
}
foreach {x1 x2} {-12 -9.5  -4.5 -2} {
    strap $x1 $x2 [bus_y outstage_na upper] [bus_y outstage_pa lower]
}
foreach {x1 x2} {2 4.5  9.5 12} {
    strap $x1 $x2 [bus_y outstage_nb upper] [bus_y outstage_pb lower]
}

# N-leg rings share the current source's ring (VSS)
foreach x {-7 7} {
    set low  [expr {[row outstage_mn y0] + [row outstage_mn ringy] - 0.08}]
    set high [expr {[row outstage_na y0] - [row outstage_na ringy] + 0.08}]
    rect m1 [expr {$x - 0.5}] $low [expr {$x + 0.5}] $high
}

# ------------------------------------------------------------------------------
# Back-termination and centre-tap capacitor
# ------------------------------------------------------------------------------
# Heads are the generator's Metal2 bars, 0.37 um tall. OUTN takes the two inner
# heads straight up to its strap; OUTP joins the outer heads on a Metal3 line
# above, which passes under the OUTN strap.

set head_top    [list [expr {$yr + 0.88}] [expr {$yr + 1.25}]]
set head_bottom [list [expr {$yr - 1.25}] [expr {$yr - 0.88}]]
set outp_line   [list [expr {$yr + 2.1}] [expr {$yr + 3.7}]]

rect m2 -5.17 [lindex $head_top 0] 5.17 [lindex $head_top 1]
foreach {x1 x2} {-4.9 -0.5  0.5 4.9} {
    via 2 3 $x1 [expr {[lindex $head_top 0] + 0.085}] $x2 [expr {[lindex $head_top 1] - 0.085}]
}
rect m3 -4.9 [lindex $head_top 0] 4.9 [lindex $head_top 1]
via 3 4 2.1 [expr {[lindex $head_top 0] + 0.085}] 4.4 [expr {[lindex $outp_line 0] - 0.4}]

foreach x {-8.22 8.22} {
    via 2 3 [expr {$x - 2.3}] [expr {[lindex $head_top 0] + 0.085}] [expr {$x + 2.3}] [expr {[lindex $head_top 1] - 0.085}]
    rect m3 [expr {$x - 1.2}] [lindex $head_top 0] [expr {$x + 1.2}] [lindex $outp_line 1]
}
rect m3 -12 [lindex $outp_line 0] 9.42 [lindex $outp_line 1]
foreach {x1 x2} {-12 -9.5  -4.5 -2} {
    via 3 4 [expr {$x1 + 0.1}] [expr {[lindex $outp_line 0] + 0.1}] [expr {$x2 - 0.1}] [expr {[lindex $outp_line 1] - 0.1}]
}

# Centre tap along the lower heads, then up to the capacitor's top plate. The
# top plate is TopMetal1, reached beside the bottom plate on Metal5.
set ct [list [expr {$yr - 1.5}] [expr {$yr - 0.7}]]
rect m2 -10.65 [lindex $head_bottom 0] 10.65 [lindex $head_bottom 1]
rect m2 10 [lindex $ct 0] 20.5 [lindex $ct 1]
set ctx1 18.5
set ctx2 20.5
via 2 5 $ctx1 [expr {$yr - 1.9}] $ctx2 [expr {$yr - 0.3}]
rect m5 $ctx1 [expr {$yr - 1.9}] $ctx2 [expr {$yr + 0.1}]
via 5 6 [expr {$ctx1 + 0.4}] [expr {$yr - 1.5}] [expr {$ctx2 - 0.4}] [expr {$yr - 0.3}]
rect m6 [expr {$ctx1 - 0.3}] [expr {$yr - 1.9}] [expr {$capx - 22}] [expr {$yr + 0.1}]

# Bottom plate down to the VSS rail
foreach x {-17 0 17} {
    set x [expr {$capx + $x}]
    rect m5 [expr {$x - 1.5}] 0.5 [expr {$x + 1.5}] [expr {$capy - 25}]
    via 3 5 [expr {$x - 1.4}] 0.6 [expr {$x + 1.4}] 1.9
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin VDD     m3  -19   [lindex $vdd 0]    -16  [lindex $vdd 1]
pin VBP     m3  -19   [lindex $vbp 0]    -16  [lindex $vbp 1]
pin VBN     m3  -19   [lindex $vbn 0]    -16  [lindex $vbn 1]
pin VTRIM   m3  -19   [lindex $vtrim 0]  -16  [lindex $vtrim 1]
pin VTRIMH  m3  -19   [lindex $vtrimh 0] -16  [lindex $vtrimh 1]
pin VSS     m3  -19   [lindex $vss 0]    -16  [lindex $vss 1]
pin OUTP    m4  -12   28.8               -9.5 30.0
pin OUTN    m4  9.5   28.8               12   30.0
pin CT      m2  14    [lindex $ct 0]     16   [lindex $ct 1]

# Magic writes no EXTBlock over the resistors, so make layout adds it after
gds write outstage.gds
quit -noprompt
