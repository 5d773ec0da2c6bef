# ==============================================================================
# emref.tcl -- drawn emphasis reference from the kit's generators
# ==============================================================================

set topcell emref
source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Copy and replica
# ------------------------------------------------------------------------------
# In the MP row S is a finger of the saturated copy, R one of the replica and
# D a dummy. Fingers pair on shared drains, so the copy stands in the middle
# and the replica on either side. The return units interleave the same way.

set pattern_mp  DRRSSRRD
set leg_copy    {5 3}           ;# finger width and count of the copy's leg
set pattern_rp  SRSRSRSRSRS

# MN row of 5 um fingers and trim row of 2.5 um fingers, one net a contact.
# Copy fingers 1 5 6 and replica fingers 2 3 7 have the middle dummy as their
# centroid. Of these, copy finger 5 and replica finger 3 take VTRIM. The trim
# row holds the VTRIMH fingers, copy, replica, replica and copy under it.
set pattern_mn  EAATDTAAE
set nets_mn     {BOTS BOTS VSS BOTR VSS VSS BOTS VSS BOTR BOTR}
set pattern_mnt EHHHHE
set nets_mnt    {BOTS BOTS VSS BOTR VSS BOTS BOTS}

set rows [dict create]
set arrays [dict create]
load emref

# ------------------------------------------------------------------------------
# Local helpers
# ------------------------------------------------------------------------------

# Source or drain half of a row, 0.2 um off the middle in narrow rows
proc span {name half} {
    if {[row $name w] >= 4} {
        return [bus_y $name $half]
    }
    set yc [row $name yc]
    set w2 [expr {[row $name w] / 2.0}]
    if {$half eq "upper"} {
        return [list [expr {$yc + 0.2}] [expr {$yc + $w2 - 0.1}]]
    }
    return [list [expr {$yc - $w2 + 0.1}] [expr {$yc - 0.2}]]
}

# Nets of a leg row's contacts: sources on even contacts
proc leg_nets {name source drain} {
    set nets {}
    for {set k 0} {$k <= [row $name nf]} {incr k} {
        lappend nets [expr {$k % 2 == 0 ? $source : $drain}]
    }
    return $nets
}

# Gate stubs to Metal3 rails. A dummy D has its gate on its ring. An end
# dummy E sits between two contacts of one drain net and has its gate on that
# net too, through the outer contact, so that LVS drops it as shorted.
proc stubs {name rails} {
    set pad [row $name pad]
    set side [row $name side]
    set ring [expr {[row $name y0] + $side * [row $name ringy]}]
    set pattern [row $name pattern]
    for {set i 0} {$i < [string length $pattern]} {incr i} {
        set x [gate_x $name $i]
        set letter [string index $pattern $i]
        if {$letter in {D E}} {
            rect m2 [expr {$x - 0.1}] [expr {min($pad, $ring)}] [expr {$x + 0.1}] [expr {max($pad, $ring)}]
        }
        if {$letter eq "D"} {
            rect m1 [expr {$x - 0.1}] [expr {min($pad, $ring)}] [expr {$x + 0.1}] [expr {max($pad, $ring)}]
            continue
        }
        if {$letter eq "E"} {
            set outer [contact_x $name [expr {$i == 0 ? 0 : [row $name nf]}]]
            set edge [expr {[row $name yc] + $side * ([row $name w] / 2.0 - 0.2)}]
            rect m1 [expr {min($x, $outer - 0.13)}] [expr {min($pad, $edge)}] \
                [expr {max($x, $outer + 0.13)}] [expr {max($pad, $edge)}]
            continue
        }
        lassign [dict get $rails $letter] low high
        set middle [expr {($low + $high) / 2.0}]
        rect m2 [expr {$x - 0.1}] [expr {min($pad, $middle)}] [expr {$x + 0.1}] [expr {max($pad, $middle)}]
        via 2 3 [expr {$x - 0.1}] [expr {$middle - 0.1}] [expr {$x + 0.1}] [expr {$middle + 0.1}]
    }
}

# Metal3 line at a gate bar, from the bar's tap to x
proc gate_line {name x1 x2 tap1 tap2} {
    set pad [row $name pad]
    gate_tap $name $tap1 $tap2 3
    rect m3 [expr {min($x1, $x2)}] [expr {$pad - 0.1}] [expr {max($x1, $x2)}] [expr {$pad + 0.1}]
}

# Series string of the stripes marked by letter, joined on alternate sides.
# Returns the last stripe and its free side.
proc chain {name pattern letter tracks} {
    set stripes {}
    for {set k 0} {$k < [string length $pattern]} {incr k} {
        if {[string index $pattern $k] eq $letter} {
            lappend stripes $k
        }
    }
    set side bottom
    for {set i 1} {$i < [llength $stripes]} {incr i} {
        set a [lindex $stripes [expr {$i - 1}]]
        set b [lindex $stripes $i]
        link [dict get $tracks $side] [list \
            [list $name $a $side [head_x $name $a right 0.6]] \
            [list $name $b $side [head_x $name $b left 0.6]]]
        set side [expr {$side eq "bottom" ? "top" : "bottom"}]
    }
    return [list [lindex $stripes end] $side]
}

# Metal4 from a span above down to a top head
proc drop {name x1 x2 above} {
    lassign [head_y $name top] low
    rect m4 $x1 $low $x2 [lindex $above 1]
    via 3 4 $x1 [expr {[lindex $above 0] + 0.1}] $x2 [expr {[lindex $above 1] - 0.1}]
    head_tap $name top $x1 $x2 4
}

# Heads facing each other across a channel, joined straight on Metal2
proc bridge {upper lower x} {
    lassign [head_y $upper bottom] low high
    lassign [head_y $lower top] bottom
    rect m2 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] $high
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The P half stands above the VSS rail and the N half below it, each flowing
# from its supply to the other. The limit paths run down the left side, the
# servo OTAs sit beside the capacitors on the right.

#       cell         generator      w                     l     pattern                                  gates   x      y
fingers emref_mp     sg13_lv_pmos   10                    0.3   $pattern_mp                              top     23     36.5
fingers emref_lps    sg13_lv_pmos   [lindex $leg_copy 0]  0.13  [string repeat L [lindex $leg_copy 1]]   top     19     21.5
fingers emref_lpr    sg13_lv_pmos   10                    0.13  LLL                                      top     27     21.5
fingers emref_fps    sg13_lv_pmos   3.5                   0.13  LLL                                      bottom  7      39.5
fingers emref_fpn    sg13_lv_nmos   5                     0.13  LLL                                      top     7      29
fingers emref_fpe    sg13_lv_nmos   3                     0.13  LL                                       bottom  7      21.5
fingers emref_fpk    sg13_lv_nmos   2                     0.5   LLL                                      top     7      14
fingers emref_nb     sg13_lv_nmos   8                     0.5   LLLLLL                                   top     93     7.5
fingers emref_spl    sg13_lv_pmos   20                    2     LLLLLLLL                                 top     104    30.5
fingers emref_spp    sg13_lv_nmos   10                    2     AABB                                     top     104    11.5
fingers emref_spt    sg13_lv_nmos   2                     1     L                                        bottom  104    3

fingers emref_fns    sg13_lv_nmos   4                     0.13  LL                                       bottom  7      -6.4
fingers emref_mn     sg13_lv_nmos   5                     0.3   $pattern_mn                              bottom  14     -7
fingers emref_mnt    sg13_lv_nmos   2.5                   0.3   $pattern_mnt                             top     14     -13.975
fingers emref_fnp    sg13_lv_pmos   5                     0.13  LLLL                                     bottom  7      -17
fingers emref_lnr    sg13_lv_nmos   10                    0.13  LL                                       top     12.5   -24
fingers emref_lns    sg13_lv_nmos   10                    0.13  LL                                       top     17     -24
fingers emref_snt    sg13_lv_pmos   4                     0.5   L                                        top     62     -9
fingers emref_snp    sg13_lv_pmos   10                    2     AABBBBAA                                 bottom  60     -20
fingers emref_snl    sg13_lv_nmos   20                    2     LLLL                                     bottom  85     -14.5
fingers emref_fne    sg13_lv_pmos   4                     0.13  LLL                                      bottom  7      -58.5
fingers emref_fnk    sg13_lv_pmos   4                     0.5   LLL                                      top     7      -65.5
fingers emref_pb     sg13_lv_pmos   10                    0.3   [string repeat L 16]                     top     100    -61.5

# Return units: P in one row, N in three rows of seven
stripes emref_rp     6    2.9  [string length $pattern_rp]  50    7.5
stripes emref_rn0    16   2.9  7                            57.5  -35.1
stripes emref_rn1    16   2.9  7                            57.5  -42.1
stripes emref_rn2    16   2.9  7                            57.5  -49.1

# Servo capacitors, 50 by 50 um
foreach name {emref_cvp emref_cvn} {
    load $name
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 50 l 50 doports 0}]
}
load emref
set capx   147.2
set capy_p 26.0
set capy_n -29.0
foreach {name capy} [list emref_cvp $capy_p emref_cvn $capy_n] {
    box values 0 0 0 0
    getcell $name child 0 0 parent ${capx}um ${capy}um
}

# ------------------------------------------------------------------------------
# Rails and spines
# ------------------------------------------------------------------------------

set vdd_top  {44.5  47.5}
set vbp      {43.0  43.5}
set vss      {-3.0  0.0}
set vbt      {0.5   1.0}
set vdd_bot  {-72.0 -69.0}
set vbn      {-10.45 -10.15}
set vtrim    {-11.05 -10.75}
set vtrimh   {-11.65 -11.35}

rect m3 0 [lindex $vdd_top 0] 117.5 [lindex $vdd_top 1]
rect m3 0 [lindex $vss 0] [expr {$capx + 25.6}] [lindex $vss 1]
rect m3 0 [lindex $vdd_bot 0] 117.5 [lindex $vdd_bot 1]
rect m3 0 [lindex $vbp 0] [expr {[gate_x emref_mp [expr {[row emref_mp nf] - 2}]] + 0.3}] [lindex $vbp 1]
rect m3 0 [lindex $vbt 0] 104.8 [lindex $vbt 1]
rect m3 0 [lindex $vbn 0] [expr {[gate_x emref_mn 7] + 0.3}] [lindex $vbn 1]
rect m3 0 [lindex $vtrim 0] [expr {[gate_x emref_mn 5] + 0.3}] [lindex $vtrim 1]
rect m3 0 [lindex $vtrimh 0] [expr {[gate_x emref_mnt 4] + 0.3}] [lindex $vtrimh 1]

# VDD joins its two rails at the right, VSS runs down each half's left side
strap 116.3 117.5 $vdd_bot $vdd_top
set spine_p {11.5 12.5}
set spine_n {2.4  3.2}

# ------------------------------------------------------------------------------
# P half: MP copy and replica
# ------------------------------------------------------------------------------

set nets {}
for {set k 0} {$k <= [row emref_mp nf]} {incr k} {
    if {[is_source emref_mp $k]} {
        lappend nets VDD
    } else {
        lappend nets [expr {[string index $pattern_mp [expr {$k - 1}]] eq "S" ? "TOPS" : "TOPR"}]
    }
}
set tops [lane emref_mp lower 0 2]
set topr [lane emref_mp lower 1 2]
lanes emref_mp $nets [dict create VDD [span emref_mp upper] TOPS $tops TOPR $topr]
tie emref_mp [lsearch -all $nets VDD]
stubs emref_mp [dict create R $vbp S $vbp]
foreach {x1 x2} {20.5 21.3  24.7 25.5} {
    strap $x1 $x2 [span emref_mp upper] $vdd_top
}

# TOPS out to the left, to the copy's leg, and TOPR to the right
rect m3 18.3 [lindex $tops 0] [expr {[contact_x emref_mp [lsearch $nets TOPS]] + 0.2}] [lindex $tops 1]
rect m3 [expr {[contact_x emref_mp [lsearch $nets TOPR]] - 0.2}] [lindex $topr 0] 28.1 [lindex $topr 1]

# ------------------------------------------------------------------------------
# P half: legs
# ------------------------------------------------------------------------------

lanes emref_lps [leg_nets emref_lps TOPS XPS] [dict create TOPS [span emref_lps upper] XPS [span emref_lps lower]]
tie_sources emref_lps
lanes emref_lpr [leg_nets emref_lpr TOPR ORH] [dict create TOPR [span emref_lpr upper] ORH [span emref_lpr lower]]
tie_sources emref_lpr
strap 18.5 19.5 [span emref_lps upper] $tops
strap 27.2 27.9 [span emref_lpr upper] $topr

# Copy leg's gate to the VSS spine, replica leg's gate to GPR
gate_line emref_lps [lindex $spine_p 0] 18.6 18.25 18.6
set gpr_line {28.2 28.6}
gate_tap emref_lpr 26.3 26.8 4
rect m4 26.3 [expr {[row emref_lpr pad] - 0.1}] 26.8 [lindex $gpr_line 1]
via 3 4 26.3 [lindex $gpr_line 0] 26.8 [lindex $gpr_line 1]

# ------------------------------------------------------------------------------
# P half: return units
# ------------------------------------------------------------------------------
# Copy and replica strings alternate their joins between the top and bottom
# channels, each on a track of its own. Both end on VBR, taken right to the
# return diode.

set tracks_s [dict create top {9.8 10.8} bottom {4.2 5.2}]
set tracks_r [dict create top {11.2 12.2} bottom {2.8 3.8}]
set end_s [chain emref_rp $pattern_rp S $tracks_s]
set end_r [chain emref_rp $pattern_rp R $tracks_r]

set vbr_x {86.3 87.1}
set vbr_top [dict get $tracks_s top]
set reach [lindex $vbr_top 1]
foreach end [list $end_s $end_r] tracks [list $tracks_s $tracks_r] {
    lassign $end k side
    set track [dict get $tracks $side]
    link $track [list [list emref_rp $k $side [head_x emref_rp $k right 0.6]]]
    rect m3 [head_x emref_rp $k right 0.9] [lindex $track 0] [expr {[lindex $vbr_x 1] + 0.3}] [lindex $track 1]
    via 3 4 [lindex $vbr_x 0] [expr {[lindex $track 0] + 0.1}] [lindex $vbr_x 1] [expr {[lindex $track 1] - 0.1}]
    set reach [expr {min($reach, [lindex $track 0])}]
}
rect m4 [lindex $vbr_x 0] $reach [lindex $vbr_x 1] [lindex $vbr_top 1]
rect m3 [lindex $vbr_x 0] [lindex $vbr_top 0] 92 [lindex $vbr_top 1]
via 3 4 [lindex $vbr_x 0] [expr {[lindex $vbr_top 0] + 0.1}] [lindex $vbr_x 1] [expr {[lindex $vbr_top 1] - 0.1}]

# Leg drains down to the first units
drop emref_rp 18.5 19.5 [span emref_lps lower]
drop emref_rp 26.0 26.8 [span emref_lpr lower]

# Return diode
lanes emref_nb [leg_nets emref_nb VSS VBR] [dict create VSS [span emref_nb lower] VBR [span emref_nb upper]]
tie_sources emref_nb
gate_line emref_nb 91.0 95.0 91.2 94.8
rect m3 91.0 [lindex [span emref_nb upper] 1] 95.0 [row emref_nb pad]
foreach {x1 x2} {91.0 92.0  94.0 95.0} {
    strap $x1 $x2 $vss [span emref_nb lower]
}

# ------------------------------------------------------------------------------
# P half: limit path copy
# ------------------------------------------------------------------------------

lanes emref_fps [leg_nets emref_fps VDD fpb] [dict create VDD [span emref_fps upper] fpb [span emref_fps lower]]
tie_sources emref_fps
lanes emref_fpn [leg_nets emref_fpn GPR fpb] [dict create fpb [span emref_fpn upper] GPR [span emref_fpn lower]]
lanes emref_fpe [leg_nets emref_fpe fpk GPR] [dict create GPR [span emref_fpe upper] fpk [span emref_fpe lower]]
lanes emref_fpk [leg_nets emref_fpk VSS fpk] [dict create fpk [span emref_fpk upper] VSS [span emref_fpk lower]]
tie_sources emref_fpk

# GPR runs above the legs to the replica leg's gate
rect m3 6.0 [lindex [span emref_fpe upper] 0] 7.2 [lindex [span emref_fpe upper] 1]
rect m3 6.0 [lindex $gpr_line 0] 26.8 [lindex $gpr_line 1]

strap 6.1 6.7 [span emref_fps upper] $vdd_top
strap 7.3 7.9 [span emref_fpn upper] [span emref_fps lower]
strap 6.1 6.7 [span emref_fpe upper] [span emref_fpn lower]
strap 7.3 7.9 [span emref_fpk upper] [span emref_fpe lower]

# Gates: VSS, VLPFR, VDD and VBLP
gate_line emref_fps 7.3 [lindex $spine_p 1] 7.3 7.7
gate_line emref_fpn 0 6.5 6.0 6.5
gate_line emref_fpe 7.3 10.2 7.3 7.7
gate_line emref_fpk 0 6.1 5.7 6.1
rect m4 9.6 [expr {[row emref_fpe pad] - 0.1}] 10.2 [lindex $vdd_top 1]
via 3 4 9.6 [expr {[row emref_fpe pad] - 0.1}] 10.2 [expr {[row emref_fpe pad] + 0.1}]
via 3 4 9.6 [expr {[lindex $vdd_top 0] + 0.1}] 10.2 [expr {[lindex $vdd_top 1] - 0.1}]

# Sink sources to the spine, rings joined to the sink's ring
rect m3 5.5 [lindex [span emref_fpk lower] 0] [lindex $spine_p 1] [lindex [span emref_fpk lower] 1]
foreach {lower upper} {emref_fpk emref_fpe  emref_fpe emref_fpn} {
    set low  [expr {[row $lower y0] + [row $lower ringy] - 0.08}]
    set high [expr {[row $upper y0] - [row $upper ringy] + 0.08}]
    rect m1 6.6 $low 7.4 $high
}

# VSS spine and its taps
rect m4 [lindex $spine_p 0] [lindex $vss 0] [lindex $spine_p 1] [expr {[row emref_fps pad] + 0.1}]
foreach y [list [lindex $vss 0] [lindex [span emref_fpk lower] 0]] height {3.0 0.65} {
    via 3 4 [lindex $spine_p 0] [expr {$y + 0.1}] [lindex $spine_p 1] [expr {$y + $height - 0.1}]
}
foreach name {emref_lps emref_fps} {
    set pad [row $name pad]
    via 3 4 [lindex $spine_p 0] [expr {$pad - 0.1}] [lindex $spine_p 1] [expr {$pad + 0.1}]
}

# ------------------------------------------------------------------------------
# P half: servo OTA
# ------------------------------------------------------------------------------

set spm_lane  [lane emref_spl lower 0 2]
set vlpf_lane [lane emref_spl lower 1 2]
lanes emref_spl {VDD spm VDD VLPF VDD VLPF VDD spm VDD} [dict create VDD [span emref_spl upper] spm $spm_lane VLPF $vlpf_lane]
tie_sources emref_spl
lanes emref_spp {spt spm spt VLPF spt} [dict create spm [span emref_spp upper] VLPF [span emref_spp upper] spt [span emref_spp lower]]
lanes emref_spt {VSS spt} [dict create spt [span emref_spt upper] VSS [span emref_spt lower]]
tie_sources emref_spt

# Mirror gate on its drain lane, supplies and the pair's drains
gate_tap emref_spl 97.0 97.6 4
rect m4 97.0 [lindex $spm_lane 0] 97.6 [expr {[row emref_spl pad] + 0.1}]
via 3 4 97.1 [expr {[lindex $spm_lane 0] + 0.1}] 97.5 [expr {[lindex $spm_lane 1] - 0.1}]
foreach {x1 x2} {99.0 100.0  108.5 109.5  112.0 113.0} {
    strap $x1 $x2 [span emref_spl upper] $vdd_top
}
strap 101.32 101.92 [span emref_spp upper] $spm_lane
strap 106.08 106.68 [span emref_spp upper] $vlpf_lane
strap 104.39 104.99 [span emref_spt upper] [span emref_spp lower]
strap 103.06 103.56 $vss [span emref_spt lower]

# Tail gate down to VBT, the pair's ring to the tail's ring
gate_line emref_spt 103.4 104.6 103.4 104.6
rect m3 103.4 [lindex $vbt 0] 104.6 [row emref_spt pad]
rect m1 103.5 [expr {[row emref_spt y0] + [row emref_spt ringy] - 0.08}] 104.5 [expr {[row emref_spp y0] - [row emref_spp ringy] + 0.08}]

# Pair gates from rails above it, fed on Metal5 from the legs
set rail_orh {17.9 18.3}
set rail_xps {18.6 19.0}
stubs emref_spp [dict create A $rail_orh B $rail_xps]
rect m3 97.9 [lindex $rail_orh 0] [expr {[gate_x emref_spp 1] + 0.3}] [lindex $rail_orh 1]
rect m3 96.7 [lindex $rail_xps 0] [expr {[gate_x emref_spp 3] + 0.3}] [lindex $rail_xps 1]
set xps_m5 {13.0 13.8}
set orh_m5 {14.4 15.2}
foreach {line rail x1 x2 leg} [list $xps_m5 $rail_xps 96.7 97.3 {18.5 19.5} $orh_m5 $rail_orh 97.9 98.5 {26.0 26.8}] {
    rect m5 [lindex $leg 0] [lindex $line 0] $x2 [lindex $line 1]
    via 4 5 [lindex $leg 0] [expr {[lindex $line 0] + 0.1}] [lindex $leg 1] [expr {[lindex $line 1] - 0.1}]
    rect m4 $x1 [lindex $line 0] $x2 [lindex $rail 1]
    via 4 5 $x1 [expr {[lindex $line 0] + 0.1}] $x2 [expr {[lindex $line 1] - 0.1}]
    via 3 4 $x1 [expr {[lindex $rail 0] + 0.05}] $x2 [expr {[lindex $rail 1] - 0.05}]
}

# ------------------------------------------------------------------------------
# N half: MN copy and replica
# ------------------------------------------------------------------------------

set bots [lane emref_mn lower 0 2]
set botr [lane emref_mn lower 1 2]
lanes emref_mn $nets_mn [dict create VSS [span emref_mn upper] BOTS $bots BOTR $botr]
tie emref_mn [lsearch -all $nets_mn VSS]
stubs emref_mn [dict create A $vbn T $vtrim]
lanes emref_mnt $nets_mnt [dict create BOTS [span emref_mnt upper] BOTR [span emref_mnt lower]]
tie emref_mnt [lsearch -all $nets_mnt VSS]
stubs emref_mnt [dict create H $vtrimh]
foreach {x1 x2} {12.5 13.1  14.6 15.2} {
    strap $x1 $x2 [span emref_mn upper] $vss
}
rect m1 16.0 [expr {[row emref_mnt y0] + [row emref_mnt ringy] - 0.08}] 16.4 [expr {[row emref_mn y0] - [row emref_mn ringy] + 0.08}]

# BOTS out to the right, to the copy's leg, and BOTR to the left
rect m3 [expr {[contact_x emref_mn 0] - 0.2}] [lindex $bots 0] 17.8 [lindex $bots 1]
rect m3 11.4 [lindex $botr 0] [expr {[contact_x emref_mn 9] + 0.2}] [lindex $botr 1]
strap 15.5 15.9 [span emref_mnt upper] $bots
strap 13.8 14.2 [span emref_mnt lower] $botr

# ------------------------------------------------------------------------------
# N half: legs
# ------------------------------------------------------------------------------

lanes emref_lnr [leg_nets emref_lnr BOTR ORL] [dict create BOTR [span emref_lnr upper] ORL [span emref_lnr lower]]
lanes emref_lns [leg_nets emref_lns BOTS XNS] [dict create BOTS [span emref_lns upper] XNS [span emref_lns lower]]
rect m3 11.6 [lindex [span emref_lnr upper] 0] 12.3 [lindex [span emref_lnr upper] 1]
strap 11.6 12.0 [span emref_lnr upper] $botr
strap 17.2 17.7 [span emref_lns upper] $bots
foreach {name x1 x2} {emref_lnr 12.2 12.8  emref_lns 16.1 16.5} {
    set low  [expr {[row $name y0] + [row $name ringy] - 0.08}]
    set high [expr {[row emref_mnt y0] - [row emref_mnt ringy] + 0.08}]
    rect m1 $x1 $low $x2 $high
}

# Copy leg's gate to VDD across the units, replica leg's gate to GNR
gate_line emref_lns 17.1 20.1 17.1 17.5
set gnr_line {-18.975 -18.5}
gate_tap emref_lnr 12.0 12.4 3
rect m3 6.0 [lindex $gnr_line 0] 12.4 [lindex $gnr_line 1]
rect m4 19.5 [lindex $vdd_bot 0] 20.1 [expr {[row emref_lns pad] + 0.1}]
via 3 4 19.5 [expr {[row emref_lns pad] - 0.1}] 20.1 [expr {[row emref_lns pad] + 0.1}]
via 3 4 19.5 [expr {[lindex $vdd_bot 0] + 0.1}] 20.1 [expr {[lindex $vdd_bot 1] - 0.1}]

# ------------------------------------------------------------------------------
# N half: return units
# ------------------------------------------------------------------------------
# Three rows of seven, copy units on a checkerboard: RSRSRSR, RRSRSRR,
# RSRSRSR. Joins run across the channels between rows, mostly to a diagonal
# neighbour, and three jumps cross a row on Metal4. The copy string runs from
# XNS over stripes 01 12 21 23 14 03 05 25, the replica from ORL over
# 00 10 20 22 11 02 04 13 24 26 15 06 16, both to VTR below.

set ch0 {{-32.8 -31.8} {-31.4 -30.4}}
set ch1 {{-38.4 -37.4} {-39.8 -38.8}}
set ch2 {{-45.4 -44.4} {-46.8 -45.8}}
set ch3 {{-52.4 -51.4} {-53.8 -52.8}}

proc at {r c side end inset} {
    return [list emref_rn$r $c $side [head_x emref_rn$r $c $end $inset]]
}

# Copy string
link [lindex $ch1 0] [list [at 0 1 bottom right 0.6] [at 1 2 top left 0.6]]
link [lindex $ch2 0] [list [at 1 2 bottom left 0.6] [at 2 1 top right 0.6]]
link [lindex $ch3 0] [list [at 2 1 bottom right 0.6] [at 2 3 bottom left 0.6]]
link [lindex $ch2 0] [list [at 2 3 top right 0.6] [at 1 4 bottom left 0.6]]
link [lindex $ch1 0] [list [at 1 4 top left 0.6] [at 0 3 bottom right 0.6]]
link [lindex $ch0 0] [list [at 0 3 top right 0.6] [at 0 5 top left 0.6]]

# Replica string
bridge emref_rn0 emref_rn1 4.8
bridge emref_rn1 emref_rn2 4.8
link [lindex $ch3 1] [list [at 2 0 bottom right 0.6] [at 2 2 bottom left 0.6]]
link [lindex $ch2 1] [list [at 2 2 top left 0.6] [at 1 1 bottom right 1.6]]
link [lindex $ch1 1] [list [at 1 1 top right 0.6] [at 0 2 bottom left 1.6]]
link [lindex $ch0 1] [list [at 0 2 top right 0.6] [at 0 4 top left 0.6]]
link [lindex $ch1 1] [list [at 0 4 bottom left 1.6] [at 1 3 top right 0.6]]
link [lindex $ch2 1] [list [at 1 3 bottom right 1.6] [at 2 4 top left 0.6]]
link [lindex $ch3 0] [list [at 2 4 bottom right 0.6] [at 2 6 bottom left 0.6]]
link [lindex $ch2 1] [list [at 2 6 top left 0.6] [at 1 5 bottom right 1.6]]
link [lindex $ch1 1] [list [at 1 5 top right 0.6] [at 0 6 bottom left 1.6]]

# Jumps across a row: copy 05 to 25, replica 06 to 16, replica 16 to VTR
set x5 [stripe_x emref_rn0 5]
set x6 [expr {[stripe_x emref_rn0 6] + 3.5}]
head_tap emref_rn0 bottom [expr {$x5 - 0.5}] [expr {$x5 + 0.5}] 4
head_tap emref_rn2 top [expr {$x5 - 0.5}] [expr {$x5 + 0.5}] 4
rect m4 [expr {$x5 - 0.5}] [lindex [head_y emref_rn2 top] 0] [expr {$x5 + 0.5}] [lindex [head_y emref_rn0 bottom] 1]
head_tap emref_rn0 top [expr {$x6 - 0.5}] [expr {$x6 + 0.5}] 4
head_tap emref_rn1 top [expr {$x6 - 0.5}] [expr {$x6 + 0.5}] 4
rect m4 [expr {$x6 - 0.5}] [lindex [head_y emref_rn1 top] 0] [expr {$x6 + 0.5}] [lindex [head_y emref_rn0 top] 1]
head_tap emref_rn1 bottom [expr {$x6 - 0.5}] [expr {$x6 + 0.5}] 4
set vtr [lindex $ch3 1]
rect m4 [expr {$x6 - 0.5}] [lindex $vtr 0] [expr {$x6 + 0.5}] [lindex [head_y emref_rn1 bottom] 1]
via 3 4 [expr {$x6 - 0.5}] [expr {[lindex $vtr 0] + 0.1}] [expr {$x6 + 0.5}] [expr {[lindex $vtr 1] - 0.1}]

# VTR track from the copy's last unit to the jump, and down to the diode
link $vtr [list [at 2 5 bottom left 8]]
rect m3 [expr {$x5 - 0.3}] [lindex $vtr 0] [expr {$x6 + 0.8}] [lindex $vtr 1]

# Leg drains down to the first units
drop emref_rn0 12.3 12.7 [span emref_lnr lower]
drop emref_rn0 16.8 17.2 [span emref_lns lower]

# Return diode
lanes emref_pb [leg_nets emref_pb VDD VTR] [dict create VTR [span emref_pb upper] VDD [span emref_pb lower]]
tie_sources emref_pb
gate_line emref_pb 95.0 105.0 95.0 105.0
rect m3 95.0 [lindex [span emref_pb upper] 1] 105.0 [row emref_pb pad]
foreach {x1 x2} {96.0 97.0  103.0 104.0} {
    strap $x1 $x2 [span emref_pb upper] $vtr
}
foreach {x1 x2} {95.5 96.5  99.5 100.5  103.5 104.5} {
    strap $x1 $x2 $vdd_bot [span emref_pb lower]
}

# ------------------------------------------------------------------------------
# N half: limit path copy
# ------------------------------------------------------------------------------

lanes emref_fns [leg_nets emref_fns VSS fnb] [dict create VSS [span emref_fns upper] fnb [span emref_fns lower]]
tie_sources emref_fns
lanes emref_fnp [leg_nets emref_fnp GNR fnb] [dict create fnb [span emref_fnp upper] GNR [span emref_fnp lower]]
tie_sources emref_fnp
lanes emref_fne [leg_nets emref_fne fnk GNR] [dict create GNR [span emref_fne upper] fnk [span emref_fne lower]]
lanes emref_fnk [leg_nets emref_fnk VDD fnk] [dict create fnk [span emref_fnk upper] VDD [span emref_fnk lower]]
tie_sources emref_fnk

rect m3 6.0 [lindex [span emref_fns lower] 0] 7.2 [lindex [span emref_fns lower] 1]
rect m3 6.5 [lindex [span emref_fne upper] 0] 8.4 [lindex [span emref_fne upper] 1]
strap 6.5 7.5 [span emref_fns upper] $vss
strap 6.4 7.0 [span emref_fnp upper] [span emref_fns lower]
strap 7.7 8.3 [span emref_fne upper] [span emref_fnp lower]
strap 6.5 7.1 [span emref_fnk upper] [span emref_fne lower]
strap 5.6 6.2 $vdd_bot [span emref_fnk lower]

# Gates: VDD, VLNFR, VSS and VBLN
gate_line emref_fns 7.3 10.0 7.3 7.7
rect m4 9.4 [lindex $vdd_bot 0] 10.0 [expr {[row emref_fns pad] + 0.1}]
via 3 4 9.4 [expr {[row emref_fns pad] - 0.1}] 10.0 [expr {[row emref_fns pad] + 0.1}]
via 3 4 9.4 [expr {[lindex $vdd_bot 0] + 0.1}] 10.0 [expr {[lindex $vdd_bot 1] - 0.1}]
gate_line emref_fnp 0 6.4 6.0 6.4
gate_line emref_fne [lindex $spine_n 0] 6.4 6.0 6.4
gate_line emref_fnk 0 6.1 5.7 6.1

# Source switch ring to the source's ring (VDD)
set low  [expr {[row emref_fnk y0] + [row emref_fnk ringy] - 0.08}]
set high [expr {[row emref_fne y0] - [row emref_fne ringy] + 0.08}]
rect m1 6.6 $low 7.4 $high
rect nwell [expr {7 - [row emref_fne ringx] - 0.46}] [expr {$low - 0.5}] [expr {7 + [row emref_fne ringx] + 0.46}] [expr {$high + 0.5}]

# VSS spine down the left side to the source switch's gate
rect m4 [lindex $spine_n 0] [expr {[row emref_fne pad] - 0.1}] [lindex $spine_n 1] [lindex $vss 1]
via 3 4 [lindex $spine_n 0] [expr {[lindex $vss 0] + 0.1}] [lindex $spine_n 1] [expr {[lindex $vss 1] - 0.1}]
via 3 4 [lindex $spine_n 0] [expr {[row emref_fne pad] - 0.1}] [lindex $spine_n 1] [expr {[row emref_fne pad] + 0.1}]

# ------------------------------------------------------------------------------
# N half: servo OTA
# ------------------------------------------------------------------------------

set snm_lane  [lane emref_snp lower 0 2]
set vlnf_lane [lane emref_snp lower 1 2]
lanes emref_snp {snt snm snt VLNF snt VLNF snt snm snt} [dict create snt [span emref_snp upper] snm $snm_lane VLNF $vlnf_lane]
lanes emref_snl {VSS snm VSS VLNF VSS} [dict create VSS [span emref_snl upper] snm [span emref_snl lower] VLNF [span emref_snl lower]]
tie_sources emref_snl
lanes emref_snt {VDD snt} [dict create VDD [span emref_snt upper] snt [span emref_snt lower]]
tie_sources emref_snt

# Mirror gate on its drain, supplies, the pair's drains and tail
gate_tap emref_snl 82.3 82.9 4
rect m4 82.3 [expr {[row emref_snl pad] - 0.1}] 82.9 [lindex [span emref_snl lower] 1]
via 3 4 82.3 [expr {[lindex [span emref_snl lower] 0] + 0.1}] 82.9 [expr {[lindex [span emref_snl lower] 1] - 0.1}]
foreach {x1 x2} {80.5 81.5  84.5 85.5  88.5 89.5} {
    strap $x1 $x2 [span emref_snl upper] $vss
}
rect m3 [expr {[contact_x emref_snp 7] - 0.2}] [lindex $snm_lane 0] 82.9 [lindex $snm_lane 1]
strap 62.0 62.6 [span emref_snp upper] [span emref_snt lower]

# Pair gates from rails below it, fed on Metal5 from the legs
set rail_orl {-26.0 -25.6}
set rail_xns {-26.7 -26.3}
stubs emref_snp [dict create A $rail_orl B $rail_xns]
rect m3 46.5 [lindex $rail_orl 0] [expr {[gate_x emref_snp 7] + 0.3}] [lindex $rail_orl 1]
rect m3 47.7 [lindex $rail_xns 0] [expr {[gate_x emref_snp 5] + 0.3}] [lindex $rail_xns 1]
set orl_m5 {-28.6 -27.8}
set xns_m5 {-27.4 -26.6}
foreach {line rail x1 x2 leg} [list $orl_m5 $rail_orl 46.5 47.1 {12.3 12.7} $xns_m5 $rail_xns 47.7 48.3 {16.8 17.2}] {
    rect m5 [lindex $leg 0] [lindex $line 0] $x2 [lindex $line 1]
    via 4 5 [lindex $leg 0] [expr {[lindex $line 0] + 0.1}] [lindex $leg 1] [expr {[lindex $line 1] - 0.1}]
    rect m4 $x1 [lindex $line 0] $x2 [lindex $rail 1]
    via 4 5 $x1 [expr {[lindex $line 0] + 0.1}] $x2 [expr {[lindex $line 1] - 0.1}]
    via 3 4 $x1 [expr {[lindex $rail 0] + 0.05}] $x2 [expr {[lindex $rail 1] - 0.05}]
}

# VDD on Metal5 from the spine to the tail and the pair's well
set vdd_m5 {-13.0 -12.0}
rect m5 58.5 [lindex $vdd_m5 0] 117.5 [lindex $vdd_m5 1]
via 4 5 116.4 [expr {[lindex $vdd_m5 0] + 0.1}] 117.4 [expr {[lindex $vdd_m5 1] - 0.1}]
rect m3 60.2 [lindex [span emref_snt upper] 0] 61.6 [lindex [span emref_snt upper] 1]
rect m4 60.5 [lindex $vdd_m5 0] 61.1 [lindex [span emref_snt upper] 1]
via 3 4 60.5 [expr {[lindex [span emref_snt upper] 0] + 0.1}] 61.1 [expr {[lindex [span emref_snt upper] 1] - 0.1}]
via 4 5 60.5 [expr {[lindex $vdd_m5 0] + 0.1}] 61.1 [expr {[lindex $vdd_m5 1] - 0.1}]
ring_tap emref_snp upper 58.5 59.5 4
rect m4 58.5 [expr {[row emref_snp y0] + [row emref_snp ringy] - 0.1}] 59.5 [lindex $vdd_m5 1]
via 4 5 58.5 [expr {[lindex $vdd_m5 0] + 0.1}] 59.5 [expr {[lindex $vdd_m5 1] - 0.1}]

# Tail gate to VBPS on Metal5
set vbps_m5 {-7.2 -6.6}
gate_tap emref_snt 61.7 62.3 5
rect m5 0 [lindex $vbps_m5 0] 62.3 [lindex $vbps_m5 1]

# ------------------------------------------------------------------------------
# Servo outputs and capacitors
# ------------------------------------------------------------------------------
# Each output runs on Metal5 from its port to a pad beside its capacitor,
# where TopVia1 takes it up to the top plate.

set vlpf_m5 {26.9 28.1}
set vlnf_m5 {-21.8 -20.8}
via 3 5 103.6 [expr {[lindex $vlpf_m5 0] + 0.1}] 104.4 [expr {[lindex $vlpf_m5 1] - 0.1}]
via 3 5 59.6 [expr {[lindex $vlnf_m5 0] + 0.05}] 60.4 [expr {[lindex $vlnf_m5 1] - 0.05}]
via 3 5 87.18 [expr {[lindex $vlnf_m5 0] + 0.05}] 87.58 [expr {[lindex $vlnf_m5 1] - 0.05}]

set padx1 118.4
set padx2 120.6
foreach line [list $vlpf_m5 $vlnf_m5] {
    set y [expr {([lindex $line 0] + [lindex $line 1]) / 2.0}]
    rect m5 0 [lindex $line 0] $padx2 [lindex $line 1]
    rect m5 $padx1 [expr {$y - 1.1}] $padx2 [expr {$y + 1.1}]
    via 5 6 [expr {$padx1 + 0.5}] [expr {$y - 0.6}] [expr {$padx2 - 0.5}] [expr {$y + 0.6}]
    rect m6 [expr {$padx1 + 0.2}] [expr {$y - 1.0}] [expr {$capx - 22}] [expr {$y + 1.0}]
}

# Bottom plates joined across the VSS rail
foreach x {-17 0 17} {
    set x [expr {$capx + $x}]
    rect m5 [expr {$x - 1.5}] [expr {$capy_n + 25.5}] [expr {$x + 1.5}] [expr {$capy_p - 25.5}]
    via 3 5 [expr {$x - 1.4}] [expr {[lindex $vss 0] + 0.1}] [expr {$x + 1.4}] [expr {[lindex $vss 1] - 0.1}]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc edge {name layer span} {
    pin $name $layer 0 [lindex $span 0] 1.5 [lindex $span 1]
}
proc pad_span {name} {
    return [list [expr {[row $name pad] - 0.1}] [expr {[row $name pad] + 0.1}]]
}

edge VDD     m3  $vdd_top
edge VBP     m3  $vbp
edge VLPF    m5  $vlpf_m5
edge VLPFR   m3  [pad_span emref_fpn]
edge VBLP    m3  [pad_span emref_fpk]
edge VBT     m3  $vbt
edge VSS     m3  $vss
edge VBPS    m5  $vbps_m5
edge VBN     m3  $vbn
edge VTRIM   m3  $vtrim
edge VTRIMH  m3  $vtrimh
edge VLNFR   m3  [pad_span emref_fnp]
edge VLNF    m5  $vlnf_m5
edge VBLN    m3  [pad_span emref_fnk]

# Magic writes no EXTBlock over the resistors, so make layout adds it after
gds write emref.gds
quit -noprompt
