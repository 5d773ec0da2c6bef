# Emphasis Reference Layout

## 1. Design

emref is drawn by layout/emref.tcl, a Magic script that places the kit's device
generators and wires them with straight metal, using the helpers of
layout/draw.tcl. `make layout-emref` runs it in build/layout and adds EXTBlock
over the resistors. The cell measures 172.9 um by 123.6 um (21375 um2), of which
the two servo capacitors take 5243 um2. Its width is set by the N return units,
seven 16 um stripes side by side, together with the capacitors beside them.

The P half stands above a VSS rail across the middle of the cell and the N half
below it. Each half runs from its supply rail (VDD at the top and at the bottom)
to the middle rail. The copy of the leg driver's limit path runs down the left
side of each half, and the servo OTA sits on the right, next to its capacitor.
The two capacitors stand on the right of the cell, one above the other.

## 2. Devices

Every transistor of the schematic is drawn with its own w, l, ng and finger
width. Each row is one generator call in its own guard ring. The rows are
listed below.

| Row | Devices | Fingers | Ring and well |
|---|---|---|---|
| MP | xmps, xmpr | 2 + 4 of 10/0.3 um and a dummy at each end | n-tap on VDD |
| P legs | xlps, xlpr | 3 of 5/0.13 um, 3 of 10/0.13 um | n-tap on TOPS, TOPR |
| P limit path | xfps, xfpn, xfpe, xfpk | one row each | p-tap on VSS, n-tap on VDD |
| P return diode | xnb | 6 of 8/0.5 um | p-tap on VSS |
| P OTA | xsp1 and xsp2, xsp3 and xsp4, xsp5 | 2 + 2 of 10/2 um, 4 + 4 of 20/2 um, 1 | p-tap on VSS, n-tap on VDD |
| MN | xmns, xmnr | 3 + 3 of 5/0.3 um, two end dummies and a middle dummy | p-tap on VSS |
| Trim | xmnts, xmnhs, xmntr, xmnhr | 4 of 2.5/0.3 um and two end dummies | p-tap on VSS |
| N legs | xlns, xlnr | 2 of 10/0.13 um each | p-tap on VSS |
| N limit path | xfns, xfnp, xfne, xfnk | one row each | p-tap on VSS, n-tap on GNR and VDD |
| N return diode | xpb | 16 of 10/0.3 um | n-tap on VDD |
| N OTA | xsn1 and xsn2, xsn3 and xsn4, xsn5 | 4 + 4 of 10/2 um, 2 + 2 of 20/2 um, 1 | n-tap on VDD, p-tap on VSS |
| P return units | xrps1 to 6, xrpr1 to 5 | 11 rppd stripes of 6/2.9 um in one row | none |
| N return units | xrns1 to 8, xrnr1 to 13 | 21 rppd stripes of 16/2.9 um in three rows | none |
| Capacitors | xcvp, xcvn | cap_cmim of 50 by 50 um each | none |

## 3. Matching

### 3.1 Transistors

Fingers that share a drain contact must belong to one device, so copy and
replica fingers are placed in pairs. The MP row reads DRRSSRRD, where S is a
finger of the copy, R one of the replica and D a dummy. The copy stands in the
middle and the replica on either side, so both have their centroid at the row's
centre.

Each N half has three 5 um fingers in the MN row, which a row of drain pairs
cannot split evenly. The MN row therefore reads EAATDTAAE, with the copy on
fingers 1, 5 and 6 and the replica on fingers 2, 3 and 7. Both groups have
their centroid on the middle dummy D. Copy finger 5 and replica finger 3 are
MNT/10 on VTRIM (T), and the others MN/10 on VBN. Fingers 1 and 7 take their drains from the row's outer contacts, and the
end dummies E lie between two contacts of that drain net, with their gates on it
as well, so that they are shorted devices.

MNH/10 is two fingers of 2.5 um for each of copy and replica, which form a
second row under the MN row, centred on the same x, in the order E, copy,
replica, replica, copy, E, all on VTRIMH. The copy's and the replica's MNH
fingers therefore share their centroid, and so do the copy and the replica of
the N half over both rows. The copy's MNH fingers lie next to the end dummies
and the replica's next to each other, so their edge surroundings differ. In
the MN row each device's whole set of fingers has its centroid on D, but the
copy's MN/10 fingers (1 and 6) have theirs half a pitch to one side and the
replica's (2 and 7) half a pitch to the other, and the MNT/10 fingers (5 and
3) one pitch to either side.

### 3.2 Return units

Copy and replica units alternate. The P row reads SRSRSRSRSRS, so the six copy
units and the five replica units both have their centroid on the middle stripe.
The N units stand in three rows of seven on a near checkerboard, RSRSRSR,
RRSRSRR and RSRSRSR, which puts both the eight copy units and the thirteen
replica units on the array's centre.

Each string is joined head to head on Metal3 tracks in the channels between the
rows, mostly between diagonal neighbours. The N strings also need three Metal4
jumps across a row, because their unit counts per row do not allow a path from
the leg side to the VTR side otherwise. The orders are given in layout/emref.tcl.
From the drawn lengths of 1 um wide Metal3 and Metal4 at 0.088 ohm/sq, the
links add about 1.2% to the N copy string and 1.3% to the N replica string, and
0.5% to each P string, which moves the replica-to-copy ratio by about 0.1%.
They are not in the capacitance-only extraction.

## 4. Wiring

Source and drain contacts are taken up to Metal3 lanes inside their row, one
lane for each net, and each contact only under its own lane. Vertical Metal4
straps join the lanes of neighbouring rows and the rails. Long horizontal lines
run on Metal3 between the rows, or on Metal5 where they cross the cell: the
servo inputs XPS, ORH, XNS and ORL, the outputs VLPF and VLNF, VBPS and a VDD
line to the N OTA. Each servo output reaches its capacitor's top plate through
TopVia1 from a Metal5 pad beside the plate. The bottom plates are joined across
the middle VSS rail. A VDD spine on the right joins the top and bottom VDD rails,
and a VSS spine on Metal4 runs down the left of each half to the gates and rings
that need VSS there.

## 5. Ports

Every port is labelled on metal in the top cell at the left edge, as listed
below.

| Port | Layer | Place |
|---|---|---|
| VDD | Metal3 | top rail |
| VBP | Metal3 | rail under VDD |
| VLPF | Metal5 | line to the P capacitor |
| VLPFR | Metal3 | line at the P follower copy's gate |
| VBLP | Metal3 | line at the P sink copy's gate |
| VBT | Metal3 | rail above the middle VSS rail |
| VSS | Metal3 | middle rail |
| VBPS | Metal5 | line to the N OTA tail |
| VBN, VTRIM, VTRIMH | Metal3 | rails between the MN and trim rows |
| VLNFR | Metal3 | line at the N follower copy's gate |
| VLNF | Metal5 | line to the N capacitor |
| VBLN | Metal3 | line at the N source copy's gate |

## 6. Verification

signoff/emref.toml judges the cell. Its row holds the replica-to-copy current
ratio of both servos in both ranges, from the voltages across the copy and
replica strings, with 30 fixed-seed mismatch samples at each corner
(benches/blocks/emref_servo_tb.sp, an operating point with bench bias into diodes
of the bias block's sizes and the VLPF and VLNF line loads). The results below
come from `signoff run signoff/emref.toml`, which ended SIGNOFF PASS.

| Check | Result |
|---|---|
| drc | no violation |
| lvs | match against cells/emref.spice |
| pex | 750 fF of wiring |
| spec, emref_servo_ratio, 480 values | 0.618 to 0.705 against 0.596 to 0.750 |
| faults, emref-target-one-to-one | caught by the row, 231 of 480 values below 0.596 |

The ratios at each corner are given below, nominal from `signoff sim` with no
samples on the extraction, and the range over the 30 samples from the run
above. The nominal figures equal the schematic's to the printed digits, because
the extraction adds only capacitance to an operating point.

| Corner | P high | N high | P low | N low | 30 samples, all four |
|---|---|---|---|---|---|
| tt | 0.6246 | 0.6361 | 0.6532 | 0.6530 | 0.6179 to 0.6699 |
| ss_cold | 0.6291 | 0.6533 | 0.6540 | 0.6849 | 0.6224 to 0.7052 |
| ss_hot | 0.6251 | 0.6413 | 0.6492 | 0.6631 | 0.6182 to 0.6782 |
| ff_cold | 0.6254 | 0.6348 | 0.6608 | 0.6500 | 0.6186 to 0.6744 |

The fault is seen only through the P servo's offset. A voltage ratio with the
unit counts built in cannot see the copy's size, and with the copy at twice its
current the P OTA's output falls from 1.03 V to 0.64 V and its offset changes
sign, which takes the P ratio to 0.58 to 0.59. The project's emphasis_target_p
row sees the fault directly (0.916 at tt on the extraction).

The extracted wiring capacitance of the main nets is listed below. The
schematic estimates no wire load inside emref. The top level keeps 30 fF on each
of VLPF and VLNF for the wires between blocks.

| Net | Extracted (fF) |
|---|---|
| spm, snm (OTA mirror nodes) | 59.8, 34.6 |
| VLPF, VLNF | 32.8, 29.5 |
| XPS, ORH, XNS, ORL (servo inputs) | 25.6, 27.7, 32.1, 33.1 |
| VBR, VTR | 14.8, 38.9 |
| TOPS, TOPR, BOTS, BOTR | 9.2, 15.9, 16.0, 14.3 |
| GPR, GNR | 9.9, 14.0 |

The loops bench with this extraction and the extracted output stage (a scratch
copy of signoff/costel.toml with emref's layout key, tt) gave 87.1 and 92.6
degrees of phase margin for the P and N servo loops, the same as with the
schematic.

benches/blocks/emref_tb.sp, which carries the project row emphasis_target_p,
reads the string currents from node voltages and one bench unit of each return
resistor, and the stage currents from its own supply sources. It gave
steady_ratio_p of 0.6323, 0.6203, 0.6194 and 0.6391 at tt, ss_cold, ss_hot and
ff_cold, equal to the device-probe version, both with the schematic emref and
with its extraction. Its ratio_n now compares the whole N currents, trim halves
included, where it compared the MN/10 devices alone (0.6361 against 0.6338 at
tt).

## 7. Problems Met

### 7.1 Dummies kept by LVS (lvs, drawn)

The MN and trim rows' end dummies first had their gates on the ring. LVS
counted them as devices between BOTS (or BOTR) and VSS, two more than the
schematic. A test cell showed that a device with source, drain and gate on one
net is dropped as shorted, while one with its gate on another net is not. Each
end dummy now has its gate on its drain net through Metal1 to the outer contact.

### 7.2 Gate taps beside the bar (lvs, drawn)

The xlns gate tap was placed beyond the end of the joined gate bar, which spans
only from the first contact to the last, so the gate floated. Every tap
now lies on the bar, and the bar is widened to the via pads' height over its
whole length, which also removed the Metal2 notches that the taps left (M2.b).

### 7.3 Vias on thin spans (layout build)

Straps that ended on a resistor head (0.37 um) or a gate line (0.2 um) asked
Magic for vias under 0.2 um, and the build stopped. These ends now use their own
via stacks on the head or bar, and the strap runs only between them.

### 7.4 Minimum areas and spacings (drc, drawn)

The first clean LVS left M2.d and M3.d (dummy gate pads, via stacks in the 2 um
rows, single via stacks on taps), M3.b (two gate rails 0.2 um apart), M3.e (a
gate line running more than 1 um beside a wide lane) and NW.b (two VDD wells
0.13 um apart). Dummy pads got Metal2 stubs, the narrow rows' lanes were
deepened and their vias enlarged, tap metals were lengthened, the rails moved
apart, the gate line shortened and the two wells merged.

### 7.5 Device probes on the extraction (spec, extracted)

benches/blocks/emref_tb.sp read the copy and replica currents with @n probes,
which do not exist once emref is simulated from its extraction, and fed VTRIMH
from an E source. It now reads node voltages and bench unit resistors, ties
VTRIMH to VBN as in the high range, and loads VLPF and VLNF with follower gates
and capacitors of the leg drivers' sizes.
