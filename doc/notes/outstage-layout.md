# Output Stage Layout

## 1. Design

The output stage is the drawn core of Costel. It is built by layout/outstage.tcl,
a Magic script that places the kit's device generators and wires them with
straight metal. `make layout` runs it in build/layout and then adds EXTBlock over
the resistors with layout/extblock.py, because Magic leaves that layer out of its
GDS. The cell measures 91.7 um by 77.3 um (7088 um2).

The transistors stand in one column, 38 um wide. From the top it holds the VDD
and VBP rails, MP, the two P legs side by side, the back-termination, the two N
legs, the row of MN with its trim halves, and the VBN, VTRIM, VTRIMH and VSS
rails. The OUTP side is on the left and the OUTN side on the right. The
centre-tap capacitor is placed to the right of the column.

## 2. Devices

Every transistor array is one generator row of unit fingers in its own guard
ring. The drawn devices are listed below.

| Device | Drawn as | Ring and well |
|---|---|---|
| MP | 40 fingers of 10/0.3 um and a dummy at each end | n-tap ring on VDD |
| MN, MNT, MNH | one row of 42 fingers of 5/0.3 um: 20 MN, 10 MNT, 10 MNH and two dummies | p-tap ring on VSS |
| PA, PB | 30 fingers of 10/0.13 um each | n-tap ring on TOP, well on TOP |
| NA, NB | 20 fingers of 10/0.13 um each | p-tap ring on VSS |
| RTP, RTN | two rppd stripes of 5/1.65 um each, in parallel | none |
| CCT | one cap_cmim of 50 by 50 um | none |

The current-source row reads D, ATHA five times, AHTA five times and D, where
A is MN, T is MNT, H is MNH and D a dummy. The row is mirrored about its
centre, so MN, MNT and MNH each have their centroid there. The trim became
half of the N source when the common mode needed a faster path
(doc/notes/output-common-mode-first-period.md); with 30 MN, 5 MNT and 5 MNH
fingers the trim fingers faced a finger of the other half at the mirrored
place.

The four termination stripes stand in the order OUTP, OUTN, OUTN, OUTP, and all
their lower heads are joined as CT. Each half therefore has its centroid on CT.

## 3. Wiring

Each array has a source bus and a drain bus on Metal3, one over each half of its
diffusion. A contact is taken up to Metal3 only under its own bus. Vertical
Metal4 straps join the buses of neighbouring arrays and the supply rails. Source
contacts are joined to the ring on the side without gate contacts, which ties
the ring and, for PMOS, the well to the source net. The gate of every current
source finger has its own Metal2 stub to its rail. The leg gates are joined by
the generator and brought out on Metal2 to the cell's sides.

Wires that carry the stage's current are given at least 1 um of width for each
mA, as listed below.

| Net | Current | Wiring |
|---|---|---|
| VDD, VSS | 6 mA | Metal3 rails 6 um wide, four Metal4 straps 2.5 um wide |
| TOP, BOT | 6 mA | four Metal4 straps 2.5 um wide, buses 4.6 um (2.1 um in the MN row) |
| OUTP, OUTN | up to 6 mA at the legs | two Metal4 straps 2.5 um wide each |
| Termination | 1.5 mA a stripe | heads 4.9 um wide, OUTP joining line on Metal3 1.6 um wide |

## 4. Ports

Every port is labelled on metal in the top cell, as listed below.

| Port | Layer | Place |
|---|---|---|
| VDD | Metal3 | top rail, left end |
| VBP | Metal3 | rail under VDD, left end |
| VBN, VTRIM, VTRIMH | Metal3 | rails under MN, left end |
| VSS | Metal3 | bottom rail, left end |
| GPA, GNA | Metal2 | left side, at the leg's gate bar |
| GPB, GNB | Metal2 | right side, at the leg's gate bar |
| OUTP, OUTN | Metal4 | strap between the termination and the N legs |
| CT | Metal2 | line from the termination to the capacitor |

## 5. Verification

The configuration signoff/outstage.toml judges the cell. Its one row holds the
held transition swing into 100 ohm with ideal gate drives, IT held at 6 mA and
CT held at VDD/2 by ideal servos in benches/outstage_tb.sp. The results below
come from `signoff run` on a working copy of that configuration whose schematic
is cells/outstage.spice without its five estimated wire loads (section 6.4).

| Check | Run | Result |
|---|---|---|
| drc | kit KLayout deck with the extra rules | no violation |
| lvs | Magic and netgen against the schematic | 11 devices and 13 ports match |
| pex | Magic, capacitance only | 404 fF of wiring |
| spec, outstage_swing, extracted | tt, ss_cold, ss_hot, ff_cold | 583.0, 606.5, 607.3, 557.8 mVppd |
| spec, outstage_swing, schematic | tt, ss_cold, ss_hot, ff_cold | 583.3, 606.9, 607.6, 558.1 mVppd |
| faults, outstage-finger-to-mnt | lvs | caught: MN 145 um against 150 um, MNT 30 um against 25 um (with the trim half, the CI run of 521ed51: MN 95 um against 100 um, MNT 55 um against 50 um) |

The swing sits at 583 mVppd at tt rather than 600 mVppd, on the schematic too.
With IT at 5.99 mA it puts each termination half at about 47 ohm in the kit's
typical rppd, against the 50 ohm that its size was chosen for.

The bench has since lost its servos. VBP and VBN now come from 150 uA bench
currents into one MP and one MN finger with the bias block's drain resistors,
VTRIM and VTRIMH sit on VBN, and CT is held at VDD/2 by a bench voltage source
in place of the OTA. The row then read 605.0, 603.9, 606.7 and 594.2 mVppd at
tt, ss_cold, ss_hot and ff_cold (`make test` of 4756b8e), with MP at 6.07 mA at
tt. The 583 mVppd above came from a servo whose sensed current held the 150 uA
of the VBN diode as well, so MP carried 5.84 mA, and the halves are close to
50 ohm after all.

The extracted wiring capacitance of the main nets is compared below with the
wire loads that the schematic estimates.

| Net | Extracted | Schematic estimate |
|---|---|---|
| TOP | 170 fF | 40 fF |
| BOT | 105 fF | 30 fF |
| OUTP | 100 fF | 40 fF |
| OUTN | 99 fF | 40 fF |
| CT | 19 fF | 10 fF |

Most of TOP's and BOT's load is coupling between the source and drain contact
columns of the multi-finger arrays, to the outputs (50 fF and 33 fF each) and to
the supplies (42 fF and 31 fF). The extracted figures, not the estimates, must be
used once outstage is simulated from its layout.

## 6. Problems Met

### 6.1 Implant near gate ends (drc, drawn)

The first rows drawn with the gate contacts on one side failed pSD.i and pSD.j.
At the generator's own ring distance, the ring's implant came within 0.3 um of
the gate ends that carry no contact. The ring is now placed 0.7 um off the core
(set_y_to_guard), and both rules pass.

### 6.2 EXTBlock (lvs and drc, drawn)

Magic writes the rppd stripes without EXTBlock (111/0), so the extraction finds
no resistor. layout/extblock.py draws it over each resistor's poly grown by
0.18 um. Drawn stripe by stripe, the 0.12 um gaps between neighbouring stripes
failed EXTB.b (0.31 um), so the layer is closed across such gaps.

### 6.3 Source to drain coupling (pex, extracted)

With the generator's Metal2 over the full height of every contact, TOP carried
306 fF of wiring and BOT 188 fF, mostly as coupling between the interleaved
source and drain columns. Taking each contact up only under its own bus cut this
to 170 fF and 105 fF. The swing row, a DC figure, did not move.

### 6.4 Estimated wire loads in the schematic (lvs)

The lvs check of signoff/outstage.toml fails as long as cells/outstage.spice
holds its cparasitic wire loads (xwtop, xwbot, xwop, xwon, xwct), which are
ideal elements. The fault check fails with it, because lvs does not pass on the
clean copy. Both pass once the loads are removed together with the layout key
of outstage in the models configuration.
