# Common-Mode OTA Layout

## 1. Design

The common-mode OTA is drawn by layout/cmota.tcl, a Magic script that places
the kit's device generators and wires them with straight metal. `make
layout-cmota` runs it in build/layout/cmota.run and then adds EXTBlock over the
resistors with layout/extblock.py. The cell measures 233.6 um by 58.4 um
(13642 um2), and its five MIM capacitors take 10000 um2 of it.

The two plates of the fast-path capacitor (xcffa, xcffb) stand at the left
edge, and the compensation capacitor xcc right of them with its zero resistor
xrz beside it. The transistors stand in one column to the right of xrz, with
the tails at the bottom, the input pair above them and the mirror under the
VDD rail at the top. The six resistor units stand in one row right of the
column, and the divider capacitors xcr1 (below) and xcr2 (above) at the right
edge. The VSS rail runs along the whole bottom edge on Metal3, and the VDD
rail along the top from the column to the right edge. The two capacitor
columns set the cell's height and width.

## 2. Devices

Every transistor array is one generator row in its own guard ring, and every
resistor is an rppd stripe of the kit's generator. The drawn devices are
listed below.

| Device | Drawn as | Ring and well |
|---|---|---|
| xm1, xm2 | six islands of 5/2 um in one row: two of each device and a dummy at each end | p-tap ring on VSS |
| xm3, xm4 | one row of four 8/4 um fingers, two a device, VDD on the outer and middle contacts | n-tap ring on VDD |
| xt1a to xt2e | one row of ten 2/0.5 um fingers, the two stacks meeting at a VSS contact in the middle | p-tap ring on VSS |
| xrd1a, xrd1b, xrd2a, xrd2b, xrdga, xrdgb | one generator row of six rppd units of 0.5 by 38.5 um | none |
| xrz | one rppd stripe of 0.5 by 9.6 um | none |
| xcc | cap_cmim of 45 by 45 um | none |
| xcr1, xcr2 | cap_cmim of 26 by 26 um each | none |
| xcffa, xcffb | cap_cmim of 57 by 56 um each, one cell placed twice | none |

Each pair island is a single finger on a diffusion of its own, because the two
devices share neither source nor drain. The islands helper of layout/draw.tcl
draws such a row in one generator call. The extraction reads four devices of
5 um, which LVS merges into the schematic's two devices of 10 um with two
fingers.

The two divider halves and the degeneration resistor were each one stripe of
0.5 by 77 um. Each is now two units of 38.5 um in series, in the schematic and
in the layout alike, with the same total length. Two units let the divider
halves interleave, and a 77 um stripe would have set the cell's height at about
80 um. Each split adds the resistance of one more pair of heads (140 ohm, 0.35%
of 40 kohm), equally in both divider halves. The nominal offset of the bench
in section 6 moved by at most 0.02 mV at every corner.

## 3. Matching

The pair row reads D A B B A D, where A is xm1, B is xm2 and D a dummy whose
gate, source and drain are on VSS. The row is mirrored about its centre, so
both devices have their centroid there and each has one island with current
flowing to the left and one to the right. The two B islands share the middle
with their VTRIM drains facing, and the A islands have their sources (s1) on
the outside.

The resistor units stand in the order xrdga, xrd1a, xrd2b, xrd2a, xrd1b,
xrdgb. The upper divider half takes the second and fifth places and the lower
half the third and fourth, so the halves share one centroid. The degeneration
units stand at both ends, so every divider unit has a unit on either side.

The mirror devices stand side by side in one row, xm3 on the left two
fingers and xm4 on the right two, with their drains on the second and fourth
contacts. The two tail stacks are mirror images about the middle VSS contact of
their row.

## 4. Wiring

Each contact is taken up on a Metal2 stub to a Metal3 line between the rows.
The lines are listed below, from the bottom.

| Line | Between |
|---|---|
| VSS | rail at the bottom edge, under the tail ring and the capacitor plates |
| VBT | tail gate bar and the port |
| s2, s1 | tail stack ends, pair sources and the lower heads of the degeneration units |
| vrefh | lower heads of xrd1a and xrd1b, on the level of s1 |
| CT | gates of xm1 and the port, and on under xcc to a via stack inside each fast-path plate |
| vref | gates of xm2, the riser from the lower head of xrd2a and the vref strap |
| dmir, VTRIM | pair drains, Metal4 straps up to the mirror, and for VTRIM the upper head of xrz and on to the fast-path landing |
| smid | upper heads of the degeneration units |
| VDD | rail at the top edge, over the mirror ring |

The generator joins the tail gates with a Metal2 bar that spans the whole row,
so the stubs from the stack ends to s1 and s2 run on Metal4. The islands helper
leaves the pair's gate contacts without vias, so that the drain stubs on Metal2
can pass beside them. The resistor heads are the generator's Metal2 pads,
grown to the minimum Metal2 area where they are taken up.

A vertical Metal4 strap left of the divider capacitors carries vref. It joins
the vref line, the upper head of xrd1b, the top plate of xcr1 (a TopMetal1 tab
to a Metal5 landing) and the bottom plate of xcr2 (a Metal5 tab). The top plate
of xcr2 reaches the VDD rail through a TopMetal1 tab above its plate. The lower
head of xrz is taken up to Metal5 and joins the top plate of xcc through a
TopMetal1 tab. The bottom plates of xcc and xcr1 sit over the VSS rail and
reach it through via stacks. The fast-path plates have their bottom plates on
CT, and their top plates join across the gap between them on TopMetal1 and
reach VTRIM through a Metal5 landing between them and xcc, with a via stack
down to the VTRIM line.

## 5. Ports

Every port is labelled on Metal3 in the top cell, as listed below.

| Port | Place |
|---|---|
| VDD | top rail, left end, above xrz |
| VSS | bottom rail, left end, at the cell's left edge |
| VBT | VBT line, left end, beside the tail row |
| CT | CT line, left end, beside the pair |
| VTRIM | VTRIM line, left end, at xrz |

The inner nets vref, dmir, s1, s2, smid, vrefh, vrefl and vcc are labelled too,
so that the extraction keeps their names and a bench can read v(xdut.vref).

## 6. Verification

The configuration signoff/cmota.toml judges the cell. Its one row, cmota_offset,
comes from benches/blocks/cmota_tb.sp. VBT is set by a bench current of 50 uA
into one 2/0.5 um NMOS diode, as the bias block's VBT unit is. The OTA closes a
unity-gain loop through an NMOS pull-down (2/0.5 um, gate on VTRIM) from CT
against a 20 kohm rppd from the supply, and VTRIM also carries copies of the
output stage's MNT and MNH gates. The supply ramps from zero in 10 ns, and CT
less VDD/2 is read after 4 us. It is the divider's error plus the pair's
offset, which reach the output common mode unchanged.

The results below come from `signoff run signoff/cmota.toml -j 2`, which ended
SIGNOFF PASS, and from `signoff sim signoff/cmota.toml cmota --schematic` at
each corner for the schematic.

| Check | Run | Result |
|---|---|---|
| drc | kit KLayout deck | no violation |
| lvs | Magic and netgen against the schematic | match |
| pex | Magic, capacitance only | 115 fF of wiring |
| spec, cmota_offset, extracted, 30 samples a corner (mV) | tt, ss_cold, ss_hot, ff_cold | -20.8 to +3.6, -11.5 to +12.9, -13.4 to +6.9, -27.3 to -0.6 |
| spec, cmota_offset, schematic, 30 samples a corner (mV) | tt, ss_cold, ss_hot, ff_cold | -20.8 to +1.3, -11.6 to +10.5, -13.7 to +4.9, -27.1 to -3.4 |
| faults, cmota-inputs-swapped | spec, cmota_offset | caught: +507.7 to +570.0 mV in all 120 samples |

The row's bound is 35 mV either way, which leaves 5 mV of the
specification's 40 mV to the rest of the loop. The nominal offset without
mismatch is -10.4, -1.3, -4.9 and -15.7 mV at tt, ss_cold, ss_hot and ff_cold,
on the extraction and on the schematic alike. It is systematic, because dmir
sits one VSG below VDD while VTRIM sits at 0.47 to 0.55 V, so the two sides of
the pair and the mirror see different drain voltages. On the extraction the
samples spread by 4.9 to 6.8 mV (one sigma) and the divider's share of that is
1.1 to 1.2 mV (1.6 to 1.7 mV on the schematic), so the pair, its tails and the
mirror set the rest. The extracted samples differ from the schematic's because
the extraction holds other devices (four pair islands in place of two), which
draw their own mismatch.

The planted fault swaps the inputs in cells/cmota.spice and in the pair table
of layout/cmota.tcl. A patched copy rebuilt with `make layout-cmota` passes
LVS, and its extraction carries the swap, so CT runs to the supply.

The extracted wiring capacitance of the main nets is listed below. The
schematic carries no estimate for them, and the 50 fF it once held on VTRIM
is now the wire to the trim devices at the level above.

| Net | Extracted wiring | To VDD and VSS |
|---|---|---|
| VTRIM | 6.8 fF | 3.8 fF |
| vcc | 10.9 fF | 10.8 fF |
| dmir | 11.2 fF | 6.1 fF |
| s1 | 6.4 fF | 3.4 fF |
| s2 | 6.9 fF | 2.1 fF |
| CT | 5.9 fF | 3.5 fF |
| vref | 30.4 fF | 26.0 fF |

These are small against the 3 pF and 5 kohm on the OTA output and about
0.25 pF of trim gates, so the loop's Gm and its output capacitance are those
of the schematic. The common-mode loop bench (benches/blocks/cmloop_tb.sp),
run by `signoff sim` with a working configuration that gave outstage and
cmota their layouts, read a worst phase margin of 91.6 degrees at 8.08 MHz at
ff_cold with the extracted cmota, against 91.4 degrees at 8.11 MHz with its
schematic, and 93.6 against 93.5 degrees at tt.

## 7. Problems Met

### 7.1 Stubs across the tail gate bar (lvs)

The first layout shorted s1 and s2 to VBT. The generator joins the gates of a
leg row with a Metal2 bar that runs over the outer contacts, and the Metal2
stubs from the stack ends crossed it. The stubs from the tail row now run on
Metal4.

### 7.2 Stubs beside the pair's gate contacts (drc)

M2.b and V1.b failed at the pair's gate contacts. The generator puts a via
and 1.8 um of Metal2 on each gate contact, which came within 0.2 um of the
drain stubs. The islands helper now draws the gate contacts without vias, and
the gate stubs add their own.

### 7.3 Resistor heads under the Metal2 minimum area (drc)

M2.d failed on six resistor heads. The generator's head of a 0.5 um rppd
stripe holds 0.133 um2 of Metal2 against a minimum of 0.144 um2. Every head
that is taken up is grown to 0.36 by 0.5 um. The via stack on the lower head
of xrz failed M3.d and M4.d the same way and is now 0.4 um square.

### 7.4 TopMetal1 notches at the capacitor tabs (drc)

TM1.b failed at the tab from xcc's top plate. TopVia1's own TopMetal1 stood
0.02 um past the 2 um tab on both sides, which left notches under 1.64 um. The
tabs are now 2.4 um wide.

### 7.5 Notches at the mirror's gate bar and the VSS rail (drc)

M2.b failed where the dmir stub met the mirror's gate bar, 0.17 um short of
the Metal2 on the gate vias, and the stub now covers the bar up to the first
gate. M3.b failed between the via stacks on the tail stack ends and the VSS
rail (0.16 um), and those stacks now start 0.2 um higher on the contacts.

### 7.6 Unity feedback on CT (spec bench)

A first bench fed VTRIM straight back to CT, and VTRIM ran to VSS (-600 mV)
in every sample. CT is the OTA's non-inverting input, because the output stage
supplies the loop's inversion (a higher VTRIM pulls the outputs down). The
bench now closes the loop through an NMOS pull-down on CT, and starts from a
supply ramp, so that inputs of the wrong sign run CT to a rail rather than
resting at the operating point of a positive loop.

### 7.7 Mismatch at typical only (spec)

With `samples = 30` alone, signoff ran the row's mismatch samples at tt only.
The row now lists the four corners, as the specification's own mismatch row
does.

### 7.8 Resistor bodies in the extraction (pex)

The extraction gives the body of each resistor a net of its own, held by a 1e15
ohm resistor to ground, which carries the body's capacitance (about 4 fF to VSS
a unit and 1 fF between neighbouring units). That capacitance is therefore not
on the resistor's terminals in simulation. It is small against the 2 pF on vref
and the 6 to 7 fF of wiring on s1 and s2, and the DC figure does not depend on
it.

### 7.9 Offset spread in the whole driver (spec, extracted)

With every core block extracted, cm_offset_mismatch of signoff/costel.toml
read -38.4 mV at ff_cold sample 21 against its limit of 40 mV (4% to spare),
with a sample sigma of 6.7 mV about a mean of -16.0 mV. Runs of the cmota
bench on the schematic with one device group enlarged at a time (tt, 30
samples) put 4 mV of the 4.9 mV sigma of the pair side in the 8/1 um mirror,
whose current mismatch the 40 kohm degeneration turns into input offset, and
about 2.8 mV in the tails. The mirror was made 16/2 um (two 8/2 um fingers a
device), four times its area at the same W/L, and the layout row above drawn
to match. `signoff run signoff/cmota.toml -j 4` then gave the row below, and
`signoff sim signoff/costel.toml cm --corner ff_cold` gave cm_offset_mismatch
from -27.7 to -4.6 mV (sigma 5.3 mV). The common-mode loop's phase margin
moved from 73.4 to 69.4 degrees at ff_cold and from 77.1 to 73.9 degrees at tt
(loops), because the larger mirror gate puts its pole and zero pair nearer
crossover, and startup at ss_hot stayed at 838 ns. The figures of section 6
are from the cell before this change.

| Corner | cmota_offset, 30 samples (mV) | Mean | Sigma |
|---|---|---|---|
| tt | -16.4 to +0.2 | -9.1 | 4.3 |
| ss_cold | -8.2 to +7.8 | -1.0 | 4.2 |
| ss_hot | -11.1 to +1.8 | -4.5 | 3.2 |
| ff_cold | -20.9 to -2.8 | -13.3 | 4.8 |

### 7.10 Fast path and longer mirror

The common mode over the first PRBS7 period needed the loop to act within
nanoseconds (doc/notes/output-common-mode-first-period.md). A 9.6 pF
capacitor from CT to VTRIM was added, and the kit's rules allow at most
5625 um2 for one MIM device (MIM.g failed on a single 114 by 56 um plate), so
it is two plates of 57 by 56 um. The mirror was lengthened to 16/4 um for the
OTA's output resistance, which halves the systematic offset where VTRIM lies
far below dmir. The CI run of 521ed51 gave the figures below, and its extracted
wiring on all nets is 224 fF, most of it on the longer CT and VTRIM lines.

| Corner | cmota_offset, 30 samples (mV) |
|---|---|
| tt | -13.1 to +0.5 |
| ss_cold | -6.3 to +6.9 |
| ss_hot | -6.4 to +4.2 |
| ff_cold | -18.6 to -2.9 |

The swapped-input fault now runs CT to either rail, depending on the sample,
and every one of the 120 samples lies beyond 35 mV (-589.7 to +569.7 mV).
