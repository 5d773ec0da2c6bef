# Leg Driver Layout

## 1. Design

The two leg gate drivers are drawn by layout/legdrv_p.tcl and
layout/legdrv_n.tcl, Magic scripts that place the kit's device generators and
wire them with straight metal. `make layout-legdrv_p` and `make
layout-legdrv_n` write build/layout/legdrv_p.gds and legdrv_n.gds. Each cell
draws exactly the devices of its schematic, and one cell serves both instances
of its driver, so the A and B drivers see the same parasitics.

Each cell is a band of PMOS rows hanging from a VDD rail with their gates down
and a band of NMOS rows standing on a VSS rail with their gates up. The gate
lines run between the two bands on Metal3. The decode gates are on the left,
next to the input pins, and the switches on the right. The limit-line
capacitor (cap_cmim, 30 by 33 um) is placed below the VSS rail, so that no
switching net runs under its grounded bottom plate.

The follower of legdrv_n has its well on G. It stands among the NMOS rows in a
ring of its own, and the VDD rail of legdrv_n is raised by 2.1 um over that of
legdrv_p, so that 1.8 um of p-well separates its well from the PMOS band above
(NW.b1).

The cells measure as follows.

| Cell | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| legdrv_p | 35.6 | 48.9 | 1739 |
| legdrv_n | 34.5 | 51.0 | 1758 |

The capacitor takes 1067 um2 of each. Drawn over the transistors it would have
saved about 500 um2 a cell, at the cost of putting the grounded Metal5 plate
over the gate lines.

## 2. Devices

Every row is one generator call of unit fingers in its own guard ring, 0.7 um
off the core as in the output stage. Devices with the same finger width share a
row where their diffusions can be joined. A series pair shares diffusion at
its middle node, and the letters of a row give each finger's gate. The rows of
legdrv_p are listed below.

| Row | Devices | Fingers (w/l um) | Gates | Ring |
|---|---|---|---|---|
| dp | xdap, xlmp1, xlmp2 | 6 of 2/0.13 | AB AB AB AB A S | n-tap on VDD |
| onp | xonp1, xonp2 | 8 of 3/0.13 | S AB AB S S AB AB S | n-tap on VDD |
| sw | xpu, xpl | 18 of 3.5/0.13 | 12 data, 6 limitb | n-tap on VDD |
| lmn | xlmn1, xlmn2 | 4 of 1.5/0.13 | A S S A | p-tap on VSS |
| dn | xdan, xonn1, xonn2 | 8 of 2/0.13 | AB AB AB AB AB S S S | p-tap on VSS |
| nd | xnd | 8 of 3.5/0.13 | fullon | p-tap on VSS |
| nf | xnf | 6 of 5/0.13 | VLPF | p-tap on VSS |
| nse | xnse | 3 of 4/0.13 | data | p-tap on VSS |
| ns | xns | 6 of 2/0.5 | VBLP | p-tap on VSS |

The rows of legdrv_n are listed below.

| Row | Devices | Fingers (w/l um) | Gates | Ring |
|---|---|---|---|---|
| dp | xdap, xonp1, xonp2, xlmp1, xlmp2 | 17 of 2/0.13 | 7 A, 4 SB, 3 AB, 3 SB | n-tap on VDD |
| pu | xpu | 12 of 3/0.13 | fullonb | n-tap on VDD |
| pse | xpse | 6 of 4/0.13 | datab | n-tap on VDD |
| ps | xps | 6 of 4/0.5 | VBLN | n-tap on VDD |
| dn | xdan | 2 of 1.5/0.13 | A | p-tap on VSS |
| onn | xonn1, xonn2 | 4 of 2.5/0.13 | SB A A SB | p-tap on VSS |
| lmn | xlmn1, xlmn2 | 2 of 2/0.13 | AB SB | p-tap on VSS |
| nd | xnd | 2 of 3.5/0.13 | datab | p-tap on VSS |
| nl | xnl | 4 of 4/0.13 | limit | p-tap on VSS |
| pf | xpf | 8 of 5/0.13 | VLNF | n-tap and well on G |

## 3. Wiring

Each contact that leaves its row is taken up to a short Metal3 bus over the
diffusion, and Metal4 straps join those buses to the gate lines and to the
rows of the other band. Source contacts on their ring's net are joined to it
on Metal1, and each supply ring is taken up to its rail by a via stack every
micron. Gates on a
single net are joined by the generator and leave on one Metal2 stub. Rows
whose fingers have gates on different nets are drawn with the generator's gate
vias left out, and each gate is taken up on a taller pad of its own (gate_pads
in layout/draw.tcl, section 8.2).

The gate lines are 0.24 um wide at a 0.6 um pitch. The inputs have one line
over each band, so that a PMOS gate stub never crosses an NMOS one, and the two
lines of each input are joined by a strap at the left edge. The lines that
serve both bands (data and datab) lie between those of the PMOS band above and
those of the NMOS band below for the same reason. G runs on one Metal3 line,
0.8 to 1.0 um wide, over the NMOS switches and is strapped up to the PMOS rows
that drive it.

In legdrv_p the NMOS half of the NOR stands under its PMOS half, next to the
pull-down, so that fullon is one strap and a 4.6 um line (section 8.6).

## 4. Ports

Every port is labelled on metal in the top cell, as listed below.

| Port | legdrv_p | legdrv_n |
|---|---|---|
| VDD, VSS | Metal3 rails, left end | Metal3 rails, left end |
| A, AB, S, SB | Metal3 lines at the left edge | Metal3 lines at the left edge |
| G | Metal3 G line, right end over the sink switch | Metal3 G line, right end over the follower |
| VLPF, VLNF | Metal3 line at the right edge | Metal3 line at the right edge |
| VBLP, VBLN | Metal3 line at the right edge | Metal3 line at the right edge |

SB of legdrv_p and S of legdrv_n have no device in the schematics. Each is a
labelled piece of Metal3 that joins nothing, and LVS matches it as an
unconnected port.

## 5. Verification

The configurations signoff/legdrv_p.toml and signoff/legdrv_n.toml judge the
cells. Each has one row on its driver alone, from benches/blocks/legdrv_p_tb.sp
and legdrv_n_tb.sp. The rails come from kit inverters (half the pre-driver's
last rail buffer) driven by 30 ps PWL edges. VBLP and VBLN come from a 50 uA
bench current into a bias-unit diode with the bias block's decoupling, and
VLPF and VLNF from a voltage source through 10 kohm. G drives one leg of the
output stage's size whose source and drain are held at the transition-bit
levels (MP's or MN's drain, and the output level). A rises at bit 2, S at
bit 5, and both fall at bits 8 and 9, so that the full-on and the limit level
are each held for three bits. The figure is the slowest of the three edges,
from the rail's mid-supply crossing until G stays within 50 mV of its level.
The bound of 300 ps is 1.5 bits, so each edge has settled by the middle of the
following bit, where that bit is sampled. A transient of 2.3 ns with a 1 ps
step takes about 3 CPU seconds a corner on the extraction, model loading
included.

The results below come from `signoff run signoff/legdrv_p.toml` and `signoff
run signoff/legdrv_n.toml` on the committed scripts.

| Check | legdrv_p | legdrv_n |
|---|---|---|
| drc | no violation | no violation |
| lvs | devices and 16 nets match uniquely | devices and 16 nets match uniquely |
| pex, wiring | 88.6 fF | 83.3 fF |
| spec, settling at tt, ss_cold, ss_hot, ff_cold | 232.5, 232.3, 269.4, 202.1 ps | 236.8, 243.7, 277.6, 202.1 ps |
| faults, legdrv_p-limit-stack-swapped | caught at every corner, 604.9 to 609.0 ps | none planted |

Both runs end SIGNOFF PASS.

The settling times of each edge at each corner are given below, on the
schematic (`signoff sim ... --schematic`) and on the extraction.

| Corner | Cell | Full-on (ps) | Limit (ps) | Off (ps) | Limit level (V) |
|---|---|---|---|---|---|
| tt | legdrv_p | 153.1 / 162.0 | 227.6 / 232.5 | 139.1 / 146.3 | 0.469 |
| ss_cold | legdrv_p | 192.3 / 206.5 | 225.3 / 232.3 | 183.3 / 195.7 | 0.337 |
| ss_hot | legdrv_p | 202.9 / 218.8 | 260.8 / 269.4 | 191.2 / 203.4 | 0.395 |
| ff_cold | legdrv_p | 118.3 / 123.7 | 198.3 / 202.1 | 100.7 / 104.3 | 0.535 |
| tt | legdrv_n | 174.0 / 169.3 | 234.9 / 236.8 | 139.9 / 146.5 | 0.669 |
| ss_cold | legdrv_n | 210.9 / 207.8 | 237.8 / 243.7 | 188.8 / 198.6 | 0.758 |
| ss_hot | legdrv_n | 225.4 / 222.2 | 271.7 / 277.6 | 195.8 / 206.6 | 0.703 |
| ff_cold | legdrv_n | 133.6 / 128.4 | 202.2 / 202.1 | 104.8 / 108.9 | 0.639 |

Each pair of times is schematic / extraction, and the limit level is that of
the extraction.

The limit edge is the slowest at every corner on the schematic too. Its last
50 mV are the follower charging the leg gate against its bias sink or source. The bench holds
VLPF at VDD less 0.17 V and VLNF at 0.12 V, within 50 mV and 20 mV of what
emref's servos set in emref's bench (0.93 to 1.14 V and 0.10 to 0.13 V).

## 6. Extracted Capacitance

The extracted wiring capacitance of each switching net is given below. The
schematics carry no wire load inside the leg drivers. Their rails (D, DB, P
and PB) carry 30 fF each in costel_tx and the leg gates 20 fF each, and those
loads stay, because they are the wires between the blocks.

| Net | legdrv_p (fF) | Net | legdrv_n (fF) |
|---|---|---|---|
| A | 5.6 | A | 7.6 |
| AB | 11.6 | AB | 7.2 |
| S | 12.2 | S | 0.1 |
| SB | 0.2 | SB | 11.7 |
| data | 12.1 | datab | 8.5 |
| fullon | 9.0 | fullonb | 9.8 |
| limitb | 7.8 | limit | 5.7 |
| onp | 4.3 | onn | 1.9 |
| lmn | 1.5 | lmp | 2.4 |
| fd | 10.3 | fd | 10.8 |
| G | 23.3 | G | 24.6 |

Each rail carries one A and one AB input of each cell and each of P and PB one
S and one SB input, so D and DB each take 32.0 fF from the four drivers and P
and PB 24.2 fF, equal between the rails of a pair.

Most of the capacitance of the decoded nets lies in the rows themselves. With
its strap and line left out, fullon of legdrv_p still carried 7.0 fF in three
pieces: 2.3 fF at the NOR's NMOS contacts, 2.3 fF at its PMOS contacts and
2.5 fF on the pull-down's joined gates. The largest coupling between inputs is
AB to S in legdrv_p (5.6 fF), from the adjacent lines and the alternating gates
of the onp row. AB and S never switch in opposite directions at one edge.

## 7. Whole Driver with the Drawn Drivers

eye5 and levels were run on a working configuration that adds the two layouts
to signoff/costel.toml, against the same configuration without them, both on
commit d53ac04 with these cells. The results below are at tt and at the other
corners where they were run.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| eye_5g (mV) | at least 200 | 338.1 / 342.1 | 304.8 / 294.2 | 294.4 / 267.2 | 351.7 / 355.4 |
| jitter_5g (ps) | at most 30 | 24.0 / 18.8 | 6.7 / 7.1 | 12.6 / 22.9 | 27.3 / 22.8 |
| Bit errors | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| cm_offset_traffic (mV) | -40 to 40 | -18.5 / -33.0 | +5.5 / -20.9 | +7.7 / -24.2 | -20.5 / -28.5 |
| power (mW), tt only | at most 24 | 22.11 / 22.20 | | | |
| Leg drivers, four (mA) | | 3.78 / 3.82 | | | |
| Pre-driver (mA) | | 4.27 / 4.36 | | | |
| deemphasis_high (dB) | 2.5 to 4.5 | 3.79 / 3.83 | | 3.58 / 3.56 | |
| deemphasis_low (dB) | 2.5 to 4.5 | 3.79 / 3.91 | | 3.89 / 4.03 | |
| swing_high (mVppd) | 510 to 690 | 561.3 / 567.3 | | 564.4 / 563.3 | |
| swing_low (mVppd) | 255 to 345 | 326.7 / 328.3 | | 329.6 / 331.3 | |

Each pair is schematic drivers / drawn drivers. The schematic figures at tt
and ff_cold were rerun here and equal those of the release run of 7f30419, which
gives the other schematic figures. Every row is still met, but the common mode
in traffic moves down by 8 to 32 mV and keeps 7 mV of margin at tt, and the
ss_hot eye loses 27 mV while its jitter rises by 10 ps.

The extracted devices are simulated with the kit's post-layout model
(pre_layout=0) and the schematic ones with its pre-layout estimates, so the
drawn drivers are faster by their devices and slower by their wiring. On the
drivers' own benches at tt, the full-on edge of legdrv_p was 153.1 ps on the
schematic, 145.7 ps on the extraction without its wire capacitance and
162.0 ps with it. legdrv_n gave 174.0, 153.8 and 169.3 ps. The full-on edge of
legdrv_p therefore moves later against that of legdrv_n, and the common mode
in traffic moves down with it. With the first legdrv_p drawn alone, eye5 at
ss_hot read -21.6 mV, and with legdrv_n drawn alone -0.7 mV, against +7.7 mV
on the schematics. The held states do not depend on capacitance and are not
moved.

## 8. Problems Met

### 8.1 Shared guard rings (drc, drawn)

Rows drawn with their ring sides on one line failed CntB.a1, CntB.b and
CntB.h1. The rings of rows of different height carry their contacts at
different places, and the overlapping contacts merged into bars. Every ring is
now its own, 0.8 um from the next, where PMOS wells still merge.

### 8.2 Gate pads at minimum length (drc, drawn)

Rows with separate gate nets failed M1.b at their gate pads. At 0.13 um length
the finger pitch is 0.51 um, and the generator's gate via grows its Metal1
sideways to the minimum area, which leaves 0.08 um between pads. Those rows
are drawn with {viagate 0}, and gate_pads (layout/draw.tcl) puts each via on a
0.26 by 0.41 um pad that reaches away from the diffusion.

### 8.3 Metal2 area at via stacks (drc, drawn)

The via stacks on the ring sides and on the narrow buses of the 1.5 um rows
failed M2.d, each Metal2 landing being 0.06 to 0.11 um2. ring_taps now lays a
Metal2 strip along the tapped ring side, and bus makes each landing at least
0.5 um tall.

### 8.4 Strap vias on the gate lines (magic, drawn)

The first straps ended on the 0.24 um gate lines, and Magic refused their vias
("Via3 height must be at least 0.2um"), because strap keeps each via 0.1 um
inside its span. Straps now end on a 0.4 um span about the line's middle, where
the via takes the line's full height.

### 8.5 Input line short of its last gate (drc and lvs, drawn)

In the first legdrv_n the A line over the PMOS band ended 0.2 um short of the
last A finger of the decode row. Its via stood alone (M3.d and M3.b), and LVS
found that finger's gate open. The line was extended.

### 8.6 Decoded nets and the common mode in traffic (spec, extracted)

The first legdrv_p had its NOR's NMOS half at the far left, and fullon ran
8.3 um along the data line to the pull-down, 10.3 fF in all. On its bench at
ss_hot, removing fullon's wire capacitance alone took 14 ps off the full-on
edge, more than any other net. eye5 with both drivers drawn moved the common
mode in traffic from -18.5 to -36.0 mV at tt and from +7.7 to -31.1 mV at
ss_hot. The NMOS halves of the NOR and NAND were exchanged, so that fullon is
one strap over both halves, and the G line was cut back to the last G contact.
fullon fell to 9.0 fF, and the common mode in traffic came to -33.0 mV at tt
and -24.2 mV at ss_hot. Most of what is left lies in the rows (section 6).

### 8.7 Planted fault in the layout (lvs and drc, drawn)

faults/legdrv_p-limit-stack-swapped.patch swapped S and SB at the limit NAND of
the schematic only, so a layout built from the clean script failed LVS against
the patched schematic. The patch now also gives the NAND's two S fingers an SB
line over each band, joined at the left edge, and moves the SB pin onto it. Its
first cut failed M2.d, because the NMOS fingers' stubs to the new line were
0.4 um long, and a Metal2 plate now joins the two stubs. A copy patched with it
and rebuilt by `make layout-legdrv_p` passes drc and lvs, the clean schematic
fails lvs against that layout (port S lacks one NMOS and one PMOS gate), and
the row reads the full-on edge at 604 to 609 ps at every corner, because the
follower holds G against the pull-down.
