# ==============================================================================
# legdrv_n.tcl -- drawn NMOS leg gate driver from the kit's generators
# ==============================================================================

set topcell legdrv_n
source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# As legdrv_p, PMOS rows hang from the VDD rail and NMOS rows stand on the VSS
# rail with the gate lines between them. The follower has its well on G, so it
# stands with the NMOS rows in a ring of its own, 1.8 um of p-well from the
# other wells. That spacing sets the height between the rails.

set top 15.7

set rows [dict create]
load legdrv_n

# Rows with gates on several nets take their gate vias from gate_pads
set cut {viagate 0}
#       cell            generator      w    l     pattern                 gates   x       y
fingers legdrv_n_dp     sg13_lv_pmos   2    0.13  AAAAAAASSSSBBBSSS       bottom  4.845   [hang 2]    $cut
fingers legdrv_n_pu     sg13_lv_pmos   3    0.13  [string repeat L 12]    bottom  14.06   [hang 3]
fingers legdrv_n_pse    sg13_lv_pmos   4    0.13  [string repeat L 6]     bottom  20.47   [hang 4]
fingers legdrv_n_ps     sg13_lv_pmos   4    0.5   [string repeat L 6]     bottom  26.46   [hang 4]
fingers legdrv_n_dn     sg13_lv_nmos   1.5  0.13  AA                      top     1.02    [stand 1.5] $cut
fingers legdrv_n_onn    sg13_lv_nmos   2.5  0.13  SAAS                    top     4.37    [stand 2.5] $cut
fingers legdrv_n_lmn    sg13_lv_nmos   2    0.13  BS                      top     7.72    [stand 2]   $cut
fingers legdrv_n_nd     sg13_lv_nmos   3.5  0.13  [string repeat L 2]     top     11.51   [stand 3.5]
fingers legdrv_n_nl     sg13_lv_nmos   4    0.13  [string repeat L 4]     top     14.86   [stand 4]
fingers legdrv_n_pf     sg13_lv_pmos   5    0.13  [string repeat L 8]     top     20.05   [stand 5]

# VLNF decoupling
mim legdrv_n_cf 30 33 14.5 -17.7

# ------------------------------------------------------------------------------
# Rails and gate lines (Metal3)
# ------------------------------------------------------------------------------

set vdd     [list [expr {$top - 0.4}] [expr {$top + 0.4}]]
set vss     {-0.4 0.4}


set ap      [track 11.8]
set sbp     [track 11.2]
set abp     [track 10.6]
set fullonb [track 10.0]
set datab   [track 9.2]
set vbln    [track 9.2]
set limit   [track 8.4]
set vlnf    [track 7.6]
set an      [track 5.4]
set sbn     [track 4.8]
set abn     [track 4.2]

rect m3 -2    [lindex $vdd 0]     29.9  [lindex $vdd 1]
rect m3 -2    [lindex $vss 0]     16.6  [lindex $vss 1]
rect m3 4.17  [lindex $fullonb 0] 11.46 [lindex $fullonb 1]
rect m3 0.82  [lindex $datab 0]   19.4  [lindex $datab 1]
rect m3 7.52  [lindex $limit 0]   14.3  [lindex $limit 1]
rect m3 -2    [lindex $ap 0]      4.1   [lindex $ap 1]
rect m3 -2    [lindex $sbp 0]     9.4   [lindex $sbp 1]
rect m3 -2    [lindex $abp 0]     7.6   [lindex $abp 1]
rect m3 -2    [lindex $an 0]      5.0   [lindex $an 1]
rect m3 -2    [lindex $sbn 0]     8.1   [lindex $sbn 1]
rect m3 -2    [lindex $abn 0]     7.6   [lindex $abn 1]
rect m3 18.06 [lindex $vlnf 0]    31.8  [lindex $vlnf 1]
rect m3 24.06 [lindex $vbln 0]    31.8  [lindex $vbln 1]

# Inputs, P-side and N-side lines joined at the left edge
strap -1.95 -1.55 [landing $abn] [landing $abp]
strap -1.3  -0.9  [landing $sbn] [landing $sbp]
strap -0.65 -0.25 [landing $an]  [landing $ap]

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

foreach name {legdrv_n_dp legdrv_n_pu legdrv_n_pse legdrv_n_ps} {
    ring_taps $name top
}
foreach name {legdrv_n_dn legdrv_n_onn legdrv_n_lmn legdrv_n_nd legdrv_n_nl} {
    ring_taps $name bottom
}
tie legdrv_n_dp  {1 3 5 7 9 11 13}
tie legdrv_n_pu  {0 2 4 6 8 10 12}
tie legdrv_n_ps  {0 2 4 6}
tie legdrv_n_dn  {0 2}
tie legdrv_n_onn {0 4}
tie legdrv_n_lmn {0 2}
tie legdrv_n_nd  {0 2}
tie legdrv_n_nl  {0 2 4}

# Follower well and ring on G
tie legdrv_n_pf  {0 2 4 6 8}

# ------------------------------------------------------------------------------
# Decode gates
# ------------------------------------------------------------------------------

foreach name {legdrv_n_dp legdrv_n_dn legdrv_n_onn legdrv_n_lmn} {
    gate_pads $name
}
gate_stubs legdrv_n_dp  [dict create A $ap S $sbp B $abp]
gate_stubs legdrv_n_dn  [dict create A $an]
gate_stubs legdrv_n_onn [dict create A $an S $sbn]
gate_stubs legdrv_n_lmn [dict create B $abn S $sbn]

# datab from the inverter, fullonb from the NAND, limit from the NOR
set lower [list [expr {$top - 2.75}] [expr {$top - 2.15}]]
set upper [list [expr {$top - 1.7}]  [expr {$top - 1.1}]]
bus legdrv_n_dp  {0 2}         {*}$lower
bus legdrv_n_dp  {4 6 8 10}    {*}$lower
bus legdrv_n_dp  {15 17}       {*}$lower
rect m3 7.52 [lindex $lower 0] 8.2 [lindex $lower 1]
bus legdrv_n_dp  {12 14 16}    {*}$upper
bus legdrv_n_dn  {1}           1.3 1.9
bus legdrv_n_onn {1 3}         1.0 1.6
bus legdrv_n_onn {2}           2.2 2.8
bus legdrv_n_lmn {1}           1.5 2.1

strap 0.82 1.22 {1.3 1.9} $lower
via 3 4 0.92 [expr {[lindex $datab 0] + 0.02}] 1.12 [expr {[lindex $datab 1] - 0.02}]
strap 4.17 4.57 {2.2 2.8} $lower
via 3 4 4.27 [expr {[lindex $fullonb 0] + 0.02}] 4.47 [expr {[lindex $fullonb 1] - 0.02}]
strap 7.52 7.92 {1.5 2.1} $lower
via 3 4 7.62 [expr {[lindex $limit 0] + 0.02}] 7.82 [expr {[lindex $limit 1] - 0.02}]

# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------
# G runs on one line over the NMOS rows and the follower, fd below it, and ps
# joins the source switch to its bias source under VDD.

set gline  {2.0 2.8}
set low    {0.98 1.58}
set pbus   [list [expr {$top - 3.5}] [expr {$top - 2.7}]]
set pgate  [list [expr {$top - 4.5}] [expr {$top - 3.7}]]
set pbias  [list [expr {$top - 2.2}] [expr {$top - 1.4}]]

gate_to_rail legdrv_n_pu  [gate_x legdrv_n_pu 0]  $fullonb
gate_to_rail legdrv_n_pse [gate_x legdrv_n_pse 0] $datab
gate_to_rail legdrv_n_ps  [gate_x legdrv_n_ps 0]  $vbln
gate_to_rail legdrv_n_nd  [gate_x legdrv_n_nd 0]  $datab
gate_to_rail legdrv_n_nl  [gate_x legdrv_n_nl 0]  $limit
gate_to_rail legdrv_n_pf  [gate_x legdrv_n_pf 0]  $vlnf

bus legdrv_n_pu  {1 3 5 7 9 11} {*}$pbus
bus legdrv_n_pse {0 2 4 6}      {*}$pgate
bus legdrv_n_pse {1 3 5}        {*}$pbias
bus legdrv_n_ps  {1 3 5}        {*}$pbias
rect m3 19.25 [lindex $pbias 0] 28.42 [lindex $pbias 1]
bus legdrv_n_nd  {1}            {*}$gline
bus legdrv_n_pf  {0 2 4 6 8}    {*}$gline
rect m3 11.31 [lindex $gline 0] 22.29 [lindex $gline 1]
bus legdrv_n_nl  {1 3}          {*}$low
bus legdrv_n_pf  {1 3 5 7}      {*}$low
rect m3 14.15 [lindex $low 0] 21.78 [lindex $low 1]

# G down from the pull-up and the source switch
strap 12.0 12.5 $gline $pbus
strap 15.7 16.2 $gline $pbus
strap 19.6 20.1 $gline $pgate

# ------------------------------------------------------------------------------
# Capacitor
# ------------------------------------------------------------------------------
# Top plate (TopMetal1) from VLNF through a Metal5 island beside the bottom
# plate; bottom plate up to the VSS rail on Metal5 strips.

set island {30.5 -3.4 32.5 -1.4}
rect m4 31.2 -2.9 31.8 [lindex $vlnf 1]
via 3 4 31.3 [expr {[lindex $vlnf 0] + 0.02}] 31.7 [expr {[lindex $vlnf 1] - 0.02}]
rect m5 {*}$island
via 4 5 31.3 -2.8 31.7 -2.0
via 5 6 30.9 -3.0 32.1 -1.8
rect m6 28.0 -3.4 32.5 -1.4

foreach x {2 8.5 15} {
    rect m5 [expr {$x - 1.5}] -1.0 [expr {$x + 1.5}] 0.3
    via 3 5 [expr {$x - 1.4}] -0.3 [expr {$x + 1.4}] 0.2
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin VDD   m3  -2    [lindex $vdd 0]     -1.0  [lindex $vdd 1]
pin VSS   m3  -2    [lindex $vss 0]     -1.0  [lindex $vss 1]
pin A     m3  -2    [lindex $ap 0]      -1.0  [lindex $ap 1]
pin SB    m3  -2    [lindex $sbp 0]     -1.0  [lindex $sbp 1]
pin AB    m3  -2    [lindex $abp 0]     -1.0  [lindex $abp 1]
rect m3 -2 [lindex $limit 0] -1.0 [lindex $limit 1]
pin S     m3  -2    [lindex $limit 0]   -1.0  [lindex $limit 1]
pin G     m3  21.3  [lindex $gline 0]   22.29 [lindex $gline 1]
pin VLNF  m3  30.8  [lindex $vlnf 0]    31.8  [lindex $vlnf 1]
pin VBLN  m3  30.8  [lindex $vbln 0]    31.8  [lindex $vbln 1]

gds write legdrv_n.gds
quit -noprompt
