# Costel 5 Gb/s transmit driver

Costel is a 5 Gb/s differential transmit driver for an optical-module retimer on
IHP SG13G2. A half-VDD current-mode H-bridge with a 100 ohm rppd back-termination
launches a 600 mVppd transition swing, or 300 mVppd with RANGE low. On repeated
bits its PMOS and NMOS current sources drop into triode, so the steady swing
falls by about 3.5 dB without a separate tap driver. The limit level of the leg
gates that sets this drop is held by servos on 1/10 replicas of the output
stage, and a common-mode OTA holds the output centre tap at VDD/2.

Every figure below names the run that made it and says whether it comes from the
model, the schematic or the extracted layout. "Transistors" means the output
stage, the leg drivers, emref and cmota simulated from their capacitance
extraction (with equal fingers written once, section 8) and the other blocks
as schematics, which is how every bench of signoff/costel.toml runs.

## 1. Design

Data is retimed by a CML flip-flop (xret) on the full-rate clock, and a second
flip-flop (xdly) delays it by one bit. The pre-driver (xpre) turns the present
bit D and the previous bit P into CMOS rails for four leg drivers. Each of its
two chains starts with an fT doubler, two half pairs with one signal gate and
one reference gate each, so the flip-flop output sees two gate-source
capacitances in series. A CML gain stage and a CML-to-CMOS converter follow.
Each leg driver decodes the rails with three small gates, so that every switch
of its leg gate is one gate stage behind the rails. On a
transition bit a leg driver takes its leg's gate to the rail. On a repeated bit a
source follower holds the gate at a limit level (VLPF or VLNF from emref), so the
leg resists more, TOP rises towards VDD (BOT falls towards VSS), and the
current source runs in triode at about two thirds of its current.

The common-mode OTA (xcm) compares CT with VDD/2 from an rppd divider and
drives VTRIM, the gate of the trim half of the N source (MNT, and MNH in the
high range). It integrates over tens of nanoseconds, while a change of data
pattern moves the common mode within a few. A 9.6 pF capacitor from CT to
VTRIM therefore passes a common-mode step onto VTRIM at once, so the loop acts
in proportion from the first bits, and the OTA holds the DC.

```
 DINP/N -> xret (cmldff) -Dn-+-> xpre (predrv) -D,P rails-> xlp[ab] (legdrv_p) -GPA,GPB-> xout (outstage) -> OUTP/N
 CKP/N  -> xck (ckbuf) -CK->  |                             xln[ab] (legdrv_n) -GNA,GNB->    CT -> xcm (cmota) -> VTRIM
                             +-> xdly (cmldff) -Dp-> xpre
 IREF, RANGE -> xbias (bias) -> VBP, VBN, VTRIMH, VBT, VBPS, VBLP, VBLN
                xemr (emref) -> VLPF, VLNF (limit levels of the leg drivers)
```

The blocks are listed in the following table, each a SPICE subcircuit in cells/.

| Block | Cell | Function |
|---|---|---|
| Output stage | outstage | MP (PMOS source), MN and the trim halves MNT and MNH (NMOS sink, half of it trim), four 0.13 um legs, 2 x 50 ohm rppd back-termination, 3.8 pF centre-tap capacitor |
| Leg drivers | legdrv_p, legdrv_n | CMOS drive of each leg gate to the rail or to the limit level, every switch one decode gate behind the rails |
| Pre-driver | predrv | fT doubler, CML gain stage and CML-to-CMOS conversion of D and P |
| Flip-flops | cmldff (two cmllatch), ckbuf | retiming and one-bit delay on the full-rate clock |
| Limit levels | emref | servos that hold a 1/10 replica of each half at three fifths of its saturated current |
| Common mode | cmota | OTA that drives the trim half of the N source through VTRIM to hold CT at VDD/2, with 9.6 pF from CT to VTRIM as a fast path |
| Bias | bias | 100 uA reference mirrors, range scaling of VBP, VBN and the follower biases |

## 2. Pins

The pins of the top level (costel_tx) are listed in the following table.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V supply and ground |
| DINP, DINN | input | Data, CML, 0.4 V single-ended swing below VDD |
| CKP, CKN | input | Full-rate clock, CML, rising edge at mid-bit |
| RANGE | input | CMOS, high selects 600 mVppd, low 300 mVppd |
| IREF | input | 100 uA reference current sunk by the IP |
| OUTP, OUTN | output | Driver outputs to the pads |

RANGE is a static pin. The following table gives a falling RANGE in PRBS7 data
from `make sweep-range` at tt, run at commit a644518 with schematic blocks and
the extracted output stage, before the rest of the core was drawn
(doc/sweeps.md). There the limit levels took 100 to 150 ns to reach the new
range. The data are valid from the end of the last wrong bit, and the common
mode is back once its 1 ns running mean stays within 40 mV of VDD/2.

| RANGE edge | Bit errors | Data valid after (ns) | Common mode within 40 mV after (ns) |
|---|---|---|---|
| High to low | 0 | 0 | 134 |

On the drawn core, data stay wrong for longer after RANGE rises. RANGE must be
changed only while no data is sent.

## 3. Operating conditions

The driver is specified under the following conditions.

| Condition | Value |
|---|---|
| Supply | 1.14 to 1.26 V |
| Temperature | -40 to 85 C |
| Data and clock sources | 50 ohm, 20 ps edges, 0.4 V swing below VDD |
| Pad and ESD load | 1.2 pF on each output |
| Package | 1 nH and 0.3 pF, lumped |
| Channel | lumped, 6 dB of loss at 2.5 GHz (5.98 dB measured by its pytest case) |
| Far end | 100 ohm differential |

The corners of every sign-off run are given in the following table.

| Corner | MOS | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.20 | 27 | typical |
| ss_cold | slow | 1.14 | -40 | worst case |
| ss_hot | slow | 1.14 | 85 | worst case |
| ff_cold | fast | 1.26 | -40 | best case |

## 4. Electrical characteristics

The following table gives the figures of .ci/run on a clean clone of commit
521ed51 on 2026-12-25 (transistors, except the two rows marked model; 2170 s of
wall time and 232 CPU minutes on 8 cores). signoff/costel.toml ended SIGNOFF
OPEN on model_agreement at ss_hot and on predrv_cin_ratio, which stand in
signoff/pending with three recorded attempts each. The swing and de-emphasis
are taken at the reference load of pads, package and 100 ohm, the eye and
jitter at the far end of the channel with PRBS7 in the high range.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| swing_high (mVppd) | 510 to 690 | 560.1 | 562.6 | 557.2 | 562.0 |
| swing_low (mVppd) | 255 to 345 | 321.4 | 319.5 | 328.9 | 314.9 |
| deemphasis_high (dB) | 2.5 to 4.5 | 3.93 | 3.78 | 3.62 | 3.96 |
| deemphasis_low (dB) | 2.5 to 4.5 | 3.72 | 3.69 | 3.95 | 3.61 |
| eye_5g (mV) | at least 200 | 340.0 | 296.3 | 267.9 | 353.2 |
| jitter_5g (ps) | at most 30 | 18.8 | 7.0 | 22.9 | 23.2 |
| function, bit errors | 0 | 0 | 0 | 0 | 0 |
| power (mW), tt only | at most 24 | 22.17 |  |  |  |
| cm_offset (mV) | -40 to 40 | -3.0 | 3.7 | 2.9 | -8.0 |
| cm_offset_mismatch, 30 samples (mV) | -40 to 40 | -16.2 to +6.1 | -9.5 to +12.8 | -7.1 to +9.6 | -23.2 to +3.0 |
| cm_offset_traffic (mV) | -40 to 40 | -10.7 | -3.7 | -5.3 | -11.9 |
| cm_loop_pm (deg) | at least 55 | 84.8 | 91.1 | 95.5 | 81.5 |
| emphasis_loop_p_pm (deg) | at least 55 | 87.1 | 86.0 | 89.0 | 85.3 |
| emphasis_loop_n_pm (deg) | at least 55 | 92.6 | 92.1 | 98.5 | 90.5 |
| startup (ns) | at most 1000 | 720 | 798 | 800 | 570 |
| model_agreement (%), model | -10 to 10 | -1.1 | +5.6 | +12.5 (missed) | -3.3 |
| model_deemphasis_high (dB), model, own row | 2.5 to 4.5 | 3.77 | 3.52 | 3.41 | 4.00 |
| emphasis_target_p, emref bench, own row | 0.596 to 0.750 | 0.632 | 0.620 | 0.619 | 0.639 |
| predrv_cin_ratio, predrv bench, own row | at most 0.7 | 0.805 | 0.809 | 0.815 | 0.800 |
| cm_ac_mvpp (mV), eye5, no row | 40 aimed at | 9.3 | 31.2 | 22.9 | 9.3 |
| eye_10g (mV), stretch | at least 150 | -372 | -361 | -365 | -373 |
| jitter_10g (ps), stretch | at most 20 | 35.5 | 88.2 | 80.8 | 58.5 |

cm_offset_traffic is the mean far-end common mode less VDD/2 over the bits that
eye5 judges, the first PRBS7 period (127 bits) and a 4-bit 1010 tail, which
follow a held zero and a 16-bit 0101 preamble, so it includes the common-mode
loop's settling after the data start.

Every one of the 120 mismatch samples held its data states; each sample is one
chip in its four held states, because the four decks of a sample draw the same
devices. The model's own de-emphasis is a row of this project's own
configuration, not of the specification, and carries its limits. The swing of
the common mode's 1 ns mean is a figure that eye5 prints, with no row.

The common mode in traffic is held at two more crossings and under mismatch
by signoff/traffic.toml, which `make traffic` runs outside CI. The following
table gives its run on the tree of commit 521ed51 (transistors).

| Case | cm_offset_traffic (mV), limit -40 to 40 |
|---|---|
| tt | -10.7 |
| ff, 1.14 V, 85 C (ff_hot_low) | -15.8 |
| ff, 1.26 V, 85 C (ff_hot_high) | -21.2 |
| tt, ten fixed-seed mismatch samples | -23.5 to +5.8 |
| ff_hot_high, ten fixed-seed mismatch samples | -32.3 to -8.2 |

Each swing figure is the worse of the transitions of 0101 data and those that
end a run of eight. The de-emphasis is that of the transitions that end a run
over the last bit of the run.

The configuration also holds emref to a block row of its own,
emphasis_target_p. The emref testbench keeps the output stage on a transition
bit and divides ten times the PMOS replica current by the stage's source
current. The ratio must lie between 0.596 and 0.750, which is 3.5 dB within
1 dB taken as a current ratio. The following table gives it from the same
run (transistors, emref and the output stage extracted, about 3 CPU s a corner).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| PMOS replica over stage source current, held | 0.596 to 0.750 | 0.632 | 0.620 | 0.619 | 0.639 |

The ratio is taken from held currents, so it leaves out the boost of the first
transition after a run and checks the servo's target, not the de-emphasis
itself. The NMOS replica returns through 8 and 13 resistor units, so that it
holds the held transition and repeat states at one VTRIM (within 7.2 mV in the
cm bench), and sits at 0.59 to 0.62 of its stage source. That half has no such
row.

The pre-driver is held to a block row of this project's own configuration,
predrv_cin_ratio. Its testbench drives the pre-driver from two CML flip-flops
with PRBS7 at 5 Gb/s into the decode gates of the leg drivers, and an AC run at
2.5 GHz in the same deck compares the input capacitance of one doubler with
that of a plain pair built of the doubler's own devices at the same current a
device, on the same loads. The following table gives it from the same run
(schematic pre-driver and flip-flops, about 50 CPU s a corner).

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Doubler input capacitance over a plain pair's | at most 0.7 | 0.805 | 0.809 | 0.815 | 0.800 |
| Doubler and plain pair input capacitance (fF) |  | 6.17, 7.66 | 6.37, 7.87 | 5.95, 7.30 | 6.48, 8.10 |
| Transconductance of both (mS) |  | 0.886 | 0.904 | 0.793 | 0.972 |
| Bit errors at D and P |  | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| Isolated one at D, width less one UI (ps) |  | -4.1 to +4.4 | -8.4 to +1.1 | -20.3 to +3.9 | +2.0 to +7.0 |
| Isolated zero at D (ps) |  | -10.9 to +0.0 | -8.2 to +1.5 | -18.7 to +5.9 | -11.0 to +0.0 |
| Isolated one at P (ps) |  | -1.7 to +4.2 | -3.4 to +1.0 | -19.1 to +2.9 | +3.0 to +6.8 |
| Isolated zero at P (ps) |  | -9.6 to +0.0 | -4.7 to +0.0 | -19.3 to +3.3 | -10.4 to +0.0 |
| Lowest doubler tail drain (V) |  | 0.268 | 0.148 | 0.195 | 0.354 |

The row is missed at every corner and stands in signoff/pending. The doubler
puts only the gate-source capacitance in series with the reference device, and
in a 4u/0.13u device the gate-drain overlap, which sees the output at a gain
near one, is as large. Longer gates did not bring the ratio to 0.7 at ss_hot,
and lost isolated bits there, and a common-gate device on each signal drain
reached 0.76 at tt. Neutralizing capacitors were not built, since they cancel
the gate-drain current only at a gain above one (doc/notes/predrv-doubler-restored.md).

## 5. Eye at 5 Gb/s

The far-end eye at tt is shown in doc/plots/eye_5g_tt.png, with the transistors
and the SystemVerilog model on the same channel. It was made by benches/plots.py
from the model bench's run at tt in the release run of commit 7f30419; `make
plots` reruns that bench and redraws it.

![Far-end eye at tt](plots/eye_5g_tt.png)

## 6. Emphasis in both ranges

The levels pattern (16 bits of 1010, runs of eight ones and zeros, 1010) into the
reference load is shown for both ranges in doc/plots/levels_tt.png, from the same
run as the eye. The first transition after a run reaches the full swing, and the
current sources settle into triode within about two bits.

![Levels in both ranges at tt](plots/levels_tt.png)

## 7. Power

The eye bench supplies each block group from its own source and averages the
currents over the PRBS7 part. The following table gives them at tt (eye5 of the
same run, transistors).

| Block group | Current (mA) |
|---|---|
| Output stage (outstage) | 5.01 |
| Leg drivers (four) | 3.82 |
| Pre-driver | 4.36 |
| CML flip-flops and clock buffer | 2.66 |
| emref | 1.98 |
| Common-mode OTA | 0.03 |
| Bias | 0.52 |
| IREF | 0.10 |
| Total | 18.47 (22.17 mW at 1.2 V) |

The output stage takes the largest share and the pre-driver the next, with its
fT doublers (about 0.8 mA for the two chains). Each leg driver decodes the rails with three small
gates, so the rails carry 23u of NMOS and 42u of PMOS gate (D, DB) or 16u and
28u (P, PB) where the two-high stacks put 96u and 178u or 77u and 112u, and the
charge for the switch gates is drawn from the leg drivers' own supply. The
drawn leg drivers add 8 to 13 fF of wiring to each decoded net and 5 to 12 fF
to each rail input, which costs 0.09 mA in the pre-driver and 0.04 mA in the
leg drivers against the schematic blocks (22.11 mW in the release run of
7f30419). The limit is 24 mW, so 1.83 mW (7.6%) of margin is left at tt.

## 8. Layout

The output stage, the leg drivers, emref and cmota form the drawn core. Each is
drawn by a short Magic script of its own (layout/CELL.tcl) from the kit's device
generators, with shared drawing helpers in layout/draw.tcl, straight metal and no
router, and every port labelled on metal. The cells are listed in the following
table with the matching that each needs.

| Cell | Size (um) | Matching |
|---|---|---|
| outstage | 91.7 x 77.3 | MP and the MN, MNT and MNH row (ATHA five times, then mirrored) as unit-finger arrays in common centroid with dummies; back-termination halves interleaved about CT |
| emref | 172.9 x 123.6 | each saturated copy and its replica as unit fingers of one row in common centroid with dummies (MP copies DRRSSRRD, MN and MNT copies EAATDTAAE, MNH copies in a second row of 2.5 um fingers); return-resistor units of copy and replica interleaved |
| cmota | 233.6 x 58.4 | input pair as islands D A B B A D, divider halves interleaved with the degeneration units at the ends, mirror pair side by side; the fast-path capacitor as two MIM plates at the left |
| legdrv_p, legdrv_n | 35.6 x 48.9, 34.5 x 51.0 | none between devices; one cell serves both instances of each |

Each cell has a configuration of kind analog (signoff/CELL.toml) that checks its
DRC and LVS, extracts it and holds the cell alone to one row on its extraction
at the four corners, from a short bench biased by bench currents into kit-device
diodes. The following table gives them from the same CI run,
where every one ended SIGNOFF PASS.

| Cell | Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| outstage | held transition swing into 100 ohm (mVppd) | 540 to 660 | 605.0 | 603.9 | 606.7 | 594.2 |
| cmota | CT less VDD/2 in a unity-gain loop, 30 samples (mV) | -35 to 35 | -13.1 to +0.5 | -6.3 to +6.9 | -6.4 to +4.2 | -18.6 to -2.9 |
| emref | replica-to-copy current ratio of both servos in both ranges, 30 samples | 0.596 to 0.750 | 0.618 to 0.680 | 0.622 to 0.717 | 0.618 to 0.690 | 0.619 to 0.678 |
| legdrv_p | G settled within 50 mV after its rail edge, slowest edge (ps) | at most 300 | 232.5 | 232.3 | 269.4 | 202.1 |
| legdrv_n | the same (ps) | at most 300 | 236.8 | 243.7 | 277.6 | 202.1 |

The whole-driver benches simulate the same extractions with equal fingers
written once with m (layout/merge.py), because Magic gives every finger as a
device of its own and the held-state decks ran 2.4 times as slow. eye5 at tt
gave the same figures from both netlists (doc/notes/extracted-fingers-cpu.md).
The wires between the blocks keep their estimated loads in costel_tx, since the
top level is not drawn. The notes doc/notes/outstage-layout.md,
emref-layout.md, cmota-layout.md and legdrv-layout.md give each cell's
floorplan, wiring, extracted capacitance and the failures met. The picture
below is made by layout/plot.py from the GDS that `make layout` builds, with
the cells in the order outstage, cmota, emref, legdrv_p and legdrv_n.

![Drawn core](plots/core_layout.png)

## 9. SystemVerilog model

model/costel_tx.sv is a real-number model of the driver for the retimer's
top-level runs. Its ports are those of the top level without the supplies and
IREF: DINP, DINN, CKP, CKN and RANGE as logic, and OUTP and OUTN as real
currents in A that the driver pushes out of each pin. Each output must be
loaded as the transistors' pin is, by R_TERM to a node held at VCM and by C_OUT
to ground, and then by the pad, package and channel of the top level.

The model bench leaves costel_params.svh in its run folder
(build/signoff/costel/spec/model/CORNER/ after `signoff run`). It defines
`COSTEL_PARAMS`, so a top level that includes it instantiates the driver as
`costel_tx #(`COSTEL_PARAMS) u_tx (...)`. benches/model/pattern_tb.sv does
exactly that, and benches/model/network.sp is the load that the bench places on
its outputs.

### 9.1 Equations

On each rising CKP edge the model samples the data into Dn and moves the old Dn
into Dp. A bit reaches the output LATENCY after its clock edge, and a transition
that follows two equal bits LATENCY + RUN_SHIFT after it (RUN_SHIFT of the
range at the clock edge, negative when such a transition comes early). On a transition
the polarity w moves linearly between 0 and 1 over EDGE/0.6, centred on that
time. Each half H (P for the source and TOP, N for the sink and BOT) has a
magnitude m_H and two fractions, x_H (how far a run has settled) and e_H (what
is left of the last edge's charge):

| Bit | Magnitude | Fractions each step |
|---|---|---|
| Transition | m = IT + (QR/TR) x + (QE/TR) e | x decays with TR; e is set to 1 at the bit, then decays with TR |
| Repeated | m = IS + (QF/TF) (1 - x) + (QE/TR) e | x rises to 1 with TF; e decays with TR |

OUTP is w m_P - (1 - w) m_N and OUTN is (1 - w) m_P - w m_N. A bit that is not
a known complementary pair, or an unknown RANGE, makes both outputs NaN. A
parameter left unset or out of range stops the model at time zero with its name.

### 9.2 Parameters

Every parameter comes from block runs at the corner in use. The model bench
(benches/model.py) runs the output stage's impedance with its legs off (an AC
run that gives R_TERM and C_OUT) and the whole driver on the levels pattern in
each range with a current probe in each output, and measures from the pin
currents:

| Parameter | Meaning, each half and range | From |
|---|---|---|
| IT | current of a transition bit, flat level | middle 40% of the 0101 bits, less the edge charge's decay |
| IS | current late in a run | middle 40% of the last bit of each run |
| QE | charge above IT carried by every transition | whole 0101 bits above the flat level, shared by the halves |
| QR, TR | charge released by TOP or BOT on the first transition after a run, and its time constant | run-ending transitions against 0101 transitions |
| QF, TF | charge above IS after a change to repeated bits, and its time constant | bits 2 to 4 of each run against bits 5 to 7 |
| EDGE | 20-80% time of the differential current | 0101 transitions |
| LATENCY | clock edge to output crossing | 0101 transitions |
| RUN_SHIFT | later crossing of a transition that ends a run, each range | run-ending transitions against 0101 transitions; QR and TR are taken from the shifted crossing |
| VCM | output common mode | mean of CT |

The parameters of the CI run of commit 521ed51 are given in the following
table (high range, model bench of each corner).

| Parameter | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| IT_P_HIGH (mA) | 4.52 | 5.89 | 5.92 | 4.88 |
| IT_N_HIGH (mA) | 4.94 | 5.74 | 5.66 | 5.67 |
| IS_P_HIGH (mA) | 3.94 | 3.74 | 3.67 | 4.05 |
| IS_N_HIGH (mA) | 3.85 | 3.57 | 3.59 | 4.04 |
| QE_P_HIGH, QE_N_HIGH (fC) | 338.2 | 29.3 | 20.0 | 308.0 |
| QR_P_HIGH (fC) | 60.9 | 0.0 | -2.7 | 106.2 |
| QR_N_HIGH (fC) | 123.3 | 59.2 | 37.9 | 136.4 |
| TR_P_HIGH, TR_N_HIGH (ps) | 80.7 | 25.9 | 19.2 | 55.6 |
| QF_P_HIGH (fC) | 54.4 | 39.3 | 55.2 | 44.2 |
| QF_N_HIGH (fC) | 67.1 | 40.7 | 66.8 | 32.5 |
| TF_P_HIGH, TF_N_HIGH (ps) | 54.4 | 50.7 | 80.4 | 5.0 |
| EDGE (ps) | 14.4 | 26.5 | 28.2 | 9.2 |
| LATENCY (ps) | 476.3 | 573.9 | 589.0 | 390.8 |
| RUN_SHIFT_HIGH (ps) | -11.1 | +2.8 | +6.2 | -13.6 |
| VCM (mV) | 592.2 | 563.9 | 564.9 | 621.0 |
| R_TERM (ohm) | 49.8 | 54.1 | 54.2 | 45.6 |
| C_OUT (fF) | 355 | 358 | 360 | 350 |

At tt and ff_cold the edges are fast (EDGE 14 and 9 ps), and a large part of
each transition's current is carried as edge charge QE, so IT lies only 0.6 to
1.6 mA above IS there. Where
the release is about as slow as a bit, the edge charge and the flat level
weigh alike in the bit and in its middle 40%, so they cannot be told apart.
When the two weights differ by less than a tenth, costel/characterise.py
leaves the edge charge in IT (QE zero). No corner of the design reaches that
bound, but emref's planted fault does at ff_cold. The low-range parameters are
printed by the same runs. The P and N halves differ by up to 0.8 mA on
transition bits, and the difference flows in the common mode, which the
model's load holds at VCM.

### 9.3 Agreement with the transistors

The model bench writes the parameters, runs the model under Icarus on the same
PRBS7 pattern and clock as the transistor eye bench, loads its output currents
into the same pad, package, channel and far-end netlists in ngspice, runs the
transistor eye, and measures both eyes with the same code. The following table
gives the CI run of commit d5cd092, before the fT doubler and the decoded leg
drivers. The release run of commit 7f30419, before the core was drawn, gave
-0.5 to +7.3%.

| Corner | Model eye (mV) | Transistor eye (mV) | eye_error_pct (limit -10 to 10) | Latency, model less transistors (ps) |
|---|---|---|---|---|
| tt | 338.4 | 357.3 | -5.3 | -3.7 |
| ss_cold | 322.7 | 325.5 | -0.9 | -2.3 |
| ss_hot | 309.9 | 307.7 | +0.7 | -5.4 |
| ff_cold | 351.5 | 369.8 | -4.9 | -4.0 |

The model's crossing jitter (4.9 to 10.6 ps) is well below the transistors'
(3.5 to 19.3 ps), because its edges carried no data-dependent delay of their own.

With the leg drivers drawn, the transistors' crossings became more dependent on
the data, and model_agreement at ss_hot rose to +15.25% (`make test` of
92b9053). The model now shifts the transitions that end a run by RUN_SHIFT.
The following table gives the model bench of the CI run of 521ed51, with the
five drawn cells extracted.

| Corner | Model eye (mV) | Transistor eye (mV) | eye_error_pct (limit -10 to 10) | RUN_SHIFT_HIGH (ps) | Model jitter (ps) | Transistor jitter (ps) |
|---|---|---|---|---|---|---|
| tt | 336.1 | 340.0 | -1.14 | -11.1 | 10.5 | 18.8 |
| ss_cold | 312.9 | 296.3 | +5.61 | +2.8 | 10.1 | 7.0 |
| ss_hot | 301.3 | 267.9 | +12.47 | +6.2 | 15.4 | 22.9 |
| ff_cold | 341.6 | 353.2 | -3.27 | -13.6 | 17.7 | 23.2 |

The row is missed at ss_hot by 2.47 points and stands in signoff/pending with
three recorded attempts (doc/notes/model-agreement-drawn-drivers.md). Before
the fast common-mode path, the common mode of the model's block runs at ss_hot
was still settling (VCM 529 mV against 565 mV now), the fit put the release
after a run at its 420 ps bound, and the model's eye there was 294.8 mV
(+10.24%). The model
takes one shift from runs of eight and applies it to every run of two or more,
and it does not move the transition after an isolated bit that follows a run,
which the transistors put 8 ps early at ss_hot. Its jitter is above the
transistors' at ss_cold and below it elsewhere. Jitter is not part of the
agreement, and the model must not be used to predict it.

The model's own levels (model_levels, the levels pattern into the reference
load) against the transistors' (levels bench) are given in the following
table, at tt in the CI run of 521ed51.

| Figure at tt | Transistors | Model |
|---|---|---|
| 0101 transition swing, high range (mVppd) | 560.1 | 568.5 |
| Run-ending transition swing, high range (mVppd) | 607.5 | 599.4 |
| Steady swing, high range (mVppd) | 386.3 | 388.4 |
| De-emphasis, high range (dB) | 3.93 | 3.77 |
| 0101 transition swing, low range (mVppd) | 298.9 | 302.0 |
| Run-ending transition swing, low range (mVppd) | 321.4 | 310.7 |
| Steady swing, low range (mVppd) | 209.5 | 210.5 |
| De-emphasis, low range (dB) | 3.72 | 3.38 |

The model does not follow a RANGE change in traffic (the limit levels take 100
to 150 ns to reach their new range on the transistors), a supply or temperature
other than its corner's, the common-mode current at the edges, or the bump
that the transistors' output current shows just before an edge.

## 10. Logic

Costel has no synthesisable logic. Its logic is the CML flip-flops and the CMOS
gating of the leg drivers, which every bench simulates at transistor level, so
no OpenROAD flow or Icarus reset test applies. The model has its own
self-checking testbench (tests/model/), which pytest runs under Icarus.

## 11. Planted faults

Five deliberate design slips are kept as patches in faults/ and applied by
`signoff run` to a copy of the project. A patch to a drawn cell changes its
layout script as well as its schematic, and the copy rebuilds its GDS and
merged extraction, so the extraction that the benches simulate carries the
fault and LVS still matches. The following table gives what each must fail and
what the CI run of 521ed51 found at the four corners.

| Fault | Kind | Configuration, must fail | Found |
|---|---|---|---|
| OTA inputs swapped in cmota (faults/cmota-inputs-swapped.patch) | circuit | costel, cm_offset | caught, +442.2 to +502.9 mV |
| the same patch | circuit | cmota, cmota_offset | caught, -589.7 to +569.7 mV, all 120 samples beyond 35 mV |
| emref's saturated copy drawn at the replica's size, so its target is 1:1 (faults/emref-target-one-to-one.patch) | circuit | costel, emphasis_target_p | caught, 0.816 to 0.967 |
| the same patch | circuit, moves the model | costel, model_deemphasis_high | caught, 1.26 to 1.97 dB |
| S and SB swapped at legdrv_p's limit decode gate (faults/legdrv_p-limit-stack-swapped.patch) | logic | legdrv_p, legdrv_p_settle | caught, 604.9 to 609.0 ps |
| A common-centroid finger of MN wired to MNT (faults/outstage-finger-to-mnt.patch) | layout | outstage, lvs | caught, MN 95 um against 100 um |

The legdrv_p fault switches the follower in on transition bits and not on
repeated bits, so G is held at the limit level against the full-on pull-down,
and the settle row reads 604 to 609 ps against 300 ps. It ran on
deemphasis_high before its cell was drawn, which reran the levels bench at four
corners. emref's own configuration holds no fault, because its voltage-ratio
row sees a one-to-one copy only through the sign of the servo offset.

## 12. Not met and open

The following items stand open in signoff/pending, which CI prints.

| Item | Best figure and reason |
|---|---|
| Model against the transistors at ss_hot (model_agreement) | +12.47% against 10% (section 9.3). The drawn legdrv_p made the transistors' crossing times more dependent on the data, which the model takes as one shift of the transitions that end a run. Three attempts are recorded in doc/notes/model-agreement-drawn-drivers.md. |
| Far-end eye at 10 Gb/s, stretch | -361.2 to -373.2 mV against at least 150 mV. The CML flip-flops and the pre-driver do not keep up at 10 Gb/s. |
| Jitter at 10 Gb/s, stretch | 35.5 to 88.2 ps against at most 20 ps. |
| Input capacitance of the fT doubler (predrv_cin_ratio, own row) | 0.800 to 0.815 against at most 0.7 (section 4). The doubler halves only the gate-source part, and the gate-drain overlap of a 4u/0.13u device is as large. |
| Jitter under mismatch (no row) | The specification holds the jitter at its corners without mismatch. eye5 with fixed-seed mismatch (`make traffic` on the tree of commit 521ed51) gave 20.1 to 37.1 ps over ten samples at tt and 27.2 to 41.7 ps at ff, 1.26 V, 85 C, with the eye at 331 to 357 mV and no bit errors. The design of 2224011 gave 26.5 to 40.6 ps at ff, 1.26 V, 85 C over the same ten seeds (`signoff sim` of eye5). |
| Corner crossings | `make crossings` on the tree of commit 521ed51, judged by signoff (doc/crossings.md): the held transition is not held at ff and 85 C at either supply, so cm gives no figure there (-8.1 to +3.5 mV at the other five crossings). The delay flip-flop does not hold its zero with the clock stopped at ff and 85 C. swing_high is met there with 0.95 mVppd to spare (689.05 against 690 mVppd at ff_cold with worst-case resistors, where the transitions that end a run carry the boost), and the off-leg current is at most 0.0025% of the on-leg current. |

.ci/run on a clean clone of commit 521ed51 passed with an empty HOME: 140
pytest cases passed, the five drawn cells' configurations ended SIGNOFF PASS and
signoff/costel.toml SIGNOFF OPEN on the two rows above. It took 232 CPU minutes
on an 8-core machine, over the 150 that keep a 2-core machine under two hours,
and that time stands in signoff/pending as well. `make release` was not run on
the drawn core.
