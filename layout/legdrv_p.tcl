# ==============================================================================
# legdrv_p.tcl -- drawn PMOS leg gate driver from the kit's generators
# ==============================================================================

set topcell legdrv_p
source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# PMOS rows hang from the VDD rail with their gates down, NMOS rows stand on
# the VSS rail with their gates up, and the gate rails run between them. The
# decode gates are on the left, the switches on the right and the VLPF
# capacitor below.

set top 13.6

set rows [dict create]
load legdrv_p

# Rows with gates on several nets take their gate vias from gate_pads
set cut {viagate 0}
#       cell            generator      w    l     pattern                gates   x       y
fingers legdrv_p_dp     sg13_lv_pmos   2    0.13  BBBBAS                 bottom  2.04    [hang 2]    $cut
fingers legdrv_p_onp    sg13_lv_pmos   3    0.13  SBBSSBBS               bottom  7.43    [hang 3]    $cut
fingers legdrv_p_sw     sg13_lv_pmos   3.5  0.13  [string repeat Q 12][string repeat M 6] \
                                                                         bottom  15.9    [hang 3.5]  $cut
fingers legdrv_p_dn     sg13_lv_nmos   2    0.13  BBBBBSSS               top     6.41    [stand 2]   $cut
fingers legdrv_p_lmn    sg13_lv_nmos   1.5  0.13  ASSA                   top     1.53    [stand 1.5] $cut
fingers legdrv_p_nd     sg13_lv_nmos   3.5  0.13  [string repeat L 8]    top     13.35   [stand 3.5]
fingers legdrv_p_nf     sg13_lv_nmos   5    0.13  [string repeat L 6]    top     18.74   [stand 5]
fingers legdrv_p_nse    sg13_lv_nmos   4    0.13  [string repeat L 3]    top     22.855  [stand 4]
fingers legdrv_p_ns     sg13_lv_nmos   2    0.5   [string repeat L 6]    top     28.08   [stand 2]

# VLPF decoupling
mim legdrv_p_cf 30 33 15.5 -17.7

# ------------------------------------------------------------------------------
# Rails and gate lines (Metal3)
# ------------------------------------------------------------------------------

set vdd     [list [expr {$top - 0.4}] [expr {$top + 0.4}]]
set vss     {-0.4 0.4}


set limitb  [track 8.4]
set data    [track 7.8]
set fullon  [track 7.2]
set abp     [track 6.6]
set sp      [track 6.0]
set ap      [track 5.4]
set abn     [track 4.8]
set sn      [track 4.2]
set an      [track 3.6]
set vlpf    [track 6.6]
set vblp    [track 6.0]

rect m3 -2    [lindex $vdd 0]    21.2  [lindex $vdd 1]
rect m3 -2    [lindex $vss 0]    31.4  [lindex $vss 1]
rect m3 2.86  [lindex $limitb 0] 20.4  [lindex $limitb 1]
rect m3 0.82  [lindex $data 0]   23.5  [lindex $data 1]
rect m3 7.2   [lindex $fullon 0] 11.8  [lindex $fullon 1]
rect m3 -2    [lindex $abp 0]    9.4   [lindex $abp 1]
rect m3 -2    [lindex $sp 0]     9.4   [lindex $sp 1]
rect m3 -2    [lindex $ap 0]     3.3   [lindex $ap 1]
rect m3 -2    [lindex $abn 0]    6.9   [lindex $abn 1]
rect m3 -2    [lindex $sn 0]     8.4   [lindex $sn 1]
rect m3 -2    [lindex $an 0]     2.5   [lindex $an 1]
rect m3 17.3  [lindex $vlpf 0]   33.2  [lindex $vlpf 1]
rect m3 25.7  [lindex $vblp 0]   33.2  [lindex $vblp 1]

# Inputs, P-side and N-side lines joined at the left edge
strap -1.95 -1.55 [landing $abn] [landing $abp]
strap -1.3  -0.9  [landing $sn]  [landing $sp]
strap -0.65 -0.25 [landing $an]  [landing $ap]

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

foreach name {legdrv_p_dp legdrv_p_onp legdrv_p_sw} {
    ring_taps $name top
}
foreach name {legdrv_p_dn legdrv_p_lmn legdrv_p_nd legdrv_p_nf legdrv_p_nse legdrv_p_ns} {
    ring_taps $name bottom
}
tie legdrv_p_dp  {0 2 4 6}
tie legdrv_p_onp {0 4 8}
tie legdrv_p_sw  {0 2 4 6 8 10 12 14 16 18}
tie legdrv_p_dn  {0 2 4 6 8}
tie legdrv_p_lmn {0 4}
tie legdrv_p_nd  {0 2 4 6 8}
tie legdrv_p_ns  {0 2 4 6}

# ------------------------------------------------------------------------------
# Decode gates
# ------------------------------------------------------------------------------

foreach name {legdrv_p_dp legdrv_p_onp legdrv_p_dn legdrv_p_lmn legdrv_p_sw} {
    gate_pads $name
}
gate_stubs legdrv_p_dp  [dict create B $abp A $ap S $sp]
gate_stubs legdrv_p_onp [dict create B $abp S $sp]
gate_stubs legdrv_p_dn  [dict create B $abn S $sn]
gate_stubs legdrv_p_lmn [dict create A $an S $sn]

# data and limitb from the inverter and NAND, fullon from the NOR
bus legdrv_p_dp  {1 3}   11.4 12.0
bus legdrv_p_dp  {5}     11.4 12.0
bus legdrv_p_dn  {1}     1.6  2.2
bus legdrv_p_dn  {3 5 7} 1.6  2.2
bus legdrv_p_onp {1 3 5 7} 11.8 12.4
bus legdrv_p_onp {2 6}   10.0 10.6
bus legdrv_p_lmn {1 3}   0.9  1.5
bus legdrv_p_lmn {2}     1.72 2.4
rect m3 1.33 1.72 3.26 2.4

strap 0.82 1.22 [landing $data] {11.4 12.0}
strap 4.68 5.08 {1.6 2.2} [landing $data]
strap 2.86 3.26 {1.72 2.4} {11.4 12.0}
via 3 4 2.96 [expr {[lindex $limitb 0] + 0.02}] 3.16 [expr {[lindex $limitb 1] - 0.02}]
# The NOR's NMOS half stands under its PMOS half, so fullon is one strap
strap 7.3  7.7  {1.6 2.2} {10.0 10.6}
via 3 4 7.4 [expr {[lindex $fullon 0] + 0.02}] 7.6 [expr {[lindex $fullon 1] - 0.02}]

# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------
# G runs on one line over the NMOS switches, fd and ns below it.

set gline {2.2 3.2}
set low   {0.98 1.78}

gate_stubs legdrv_p_sw [dict create Q $data M $limitb]
gate_to_rail legdrv_p_nd  [gate_x legdrv_p_nd 0]  $fullon
gate_to_rail legdrv_p_nf  [gate_x legdrv_p_nf 0]  $vlpf
gate_to_rail legdrv_p_nse [gate_x legdrv_p_nse 1] $data
gate_to_rail legdrv_p_ns  [gate_x legdrv_p_ns 0]  $vblp

bus legdrv_p_sw  {1 3 5 7 9 11} 9.4 10.6
bus legdrv_p_sw  {13 15 17}     9.4 10.6
bus legdrv_p_nd  {1 3 5 7}      {*}$gline
bus legdrv_p_nf  {0 2 4 6}      {*}$gline
bus legdrv_p_nse {0 2}          {*}$gline
rect m3 11.62 [lindex $gline 0] 23.31 [lindex $gline 1]
bus legdrv_p_nf  {1 3 5}        {*}$low
bus legdrv_p_nse {1 3}          {*}$low
bus legdrv_p_ns  {1 3 5}        {*}$low
rect m3 22.4 [lindex $low 0] 30.04 [lindex $low 1]

# G down from the pull-up, fd down to the follower
strap 12.2  12.7  $gline {9.4 10.6}
strap 14.2  14.7  $gline {9.4 10.6}
strap 18.45 19.05 $low   {9.4 10.6}

# ------------------------------------------------------------------------------
# Capacitor
# ------------------------------------------------------------------------------
# Top plate (TopMetal1) from VLPF through a Metal5 island beside the bottom
# plate; bottom plate up to the VSS rail on Metal5 strips.

set island {31.6 -3.4 33.6 -1.4}
rect m4 32.3 -2.9 32.9 [lindex $vlpf 1]
via 3 4 32.4 [expr {[lindex $vlpf 0] + 0.02}] 32.8 [expr {[lindex $vlpf 1] - 0.02}]
rect m5 {*}$island
via 4 5 32.4 -2.8 32.8 -2.0
via 5 6 32.0 -3.0 33.2 -1.8
rect m6 29.0 -3.4 33.6 -1.4

foreach x {3 15.5 28} {
    rect m5 [expr {$x - 1.5}] -1.0 [expr {$x + 1.5}] 0.3
    via 3 5 [expr {$x - 1.4}] -0.3 [expr {$x + 1.4}] 0.2
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin VDD   m3  -2    [lindex $vdd 0]    -1.0  [lindex $vdd 1]
pin VSS   m3  -2    [lindex $vss 0]    -1.0  [lindex $vss 1]
pin AB    m3  -2    [lindex $abp 0]    -1.0  [lindex $abp 1]
pin S     m3  -2    [lindex $sp 0]     -1.0  [lindex $sp 1]
pin A     m3  -2    [lindex $ap 0]     -1.0  [lindex $ap 1]
rect m3 -2 [lindex $fullon 0] -1.0 [lindex $fullon 1]
pin SB    m3  -2    [lindex $fullon 0] -1.0  [lindex $fullon 1]
pin G     m3  22.3  [lindex $gline 0]  23.31 [lindex $gline 1]
pin VLPF  m3  32.2  [lindex $vlpf 0]   33.2  [lindex $vlpf 1]
pin VBLP  m3  32.2  [lindex $vblp 0]   33.2  [lindex $vblp 1]

gds write legdrv_p.gds
quit -noprompt
