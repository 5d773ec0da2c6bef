# Costel 5 Gb/s transmit driver

Costel is a 5 Gb/s differential transmit driver for an optical-module retimer on
IHP SG13G2. A half-VDD current-mode H-bridge with a 100 ohm rppd back-termination
launches a 600 mVppd transition swing, or 300 mVppd with RANGE low. On repeated
bits its PMOS and NMOS current sources drop into triode, so the steady swing
falls by about 3.5 dB without a separate tap driver. The limit level of the leg
gates that sets this drop is held by servos on 1/10 replicas of the output
stage, and a common-mode OTA holds the output centre tap at VDD/2.

Every figure below names the run that made it and says whether it comes from the
model, the schematic or the extracted layout. "Transistors" means the schematic
blocks with the output stage simulated from its capacitance extraction, which is
how every bench of signoff/costel.toml runs.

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
| Output stage | outstage | MP (PMOS source), MN and MNT (NMOS sink and trim), four 0.13 um legs, 2 x 50 ohm rppd back-termination, 3.8 pF centre-tap capacitor |
| Leg drivers | legdrv_p, legdrv_n | CMOS drive of each leg gate to the rail or to the limit level, every switch one decode gate behind the rails |
| Pre-driver | predrv | fT doubler, CML gain stage and CML-to-CMOS conversion of D and P |
| Flip-flops | cmldff (two cmllatch), ckbuf | retiming and one-bit delay on the full-rate clock |
| Limit levels | emref | servos that hold a 1/10 replica of each half at three fifths of its saturated current |
| Common mode | cmota | OTA that trims MN through VTRIM to hold CT at VDD/2 |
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

RANGE is a static pin. After it changes, the limit levels take 100 to 150 ns to
reach the new range, and the data and the common mode are out of their limits
for the times in the following table (`make sweep-range` at tt, run at commit
a644518, schematic blocks with the extracted output stage, doc/sweeps.md). The
data are valid from the end of the last wrong bit, and the common mode is back
once its 1 ns running mean stays within 40 mV of VDD/2.

| RANGE edge | Bit errors | Data valid after (ns) | Common mode within 40 mV after (ns) |
|---|---|---|---|
| High to low | 0 | 0 | 134 |
| Low to high | 13 | 19.9 | 103 |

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

The following table gives the figures of `make release` (`signoff run
signoff/costel.toml --release`) on a clean clone of commit 7f30419 on 2026-12-24
(transistors, except the two rows marked model; 1176 s of wall time and 134 CPU
minutes on 8 cores). The run ends SIGNOFF FAIL on one row alone,
predrv_cin_ratio of this project's own configuration, which is missed at every
corner and stands in signoff/pending with its three attempts. The swing and
de-emphasis are taken at the reference load of pads, package and 100 ohm, the
eye and jitter at the far end of the channel with PRBS7 in the high range.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Transition swing, high range (mVppd) | 510 to 690 | 561.3 | 570.2 | 564.4 | 561.0 |
| Transition swing, low range (mVppd) | 255 to 345 | 326.7 | 321.5 | 329.6 | 324.1 |
| De-emphasis, high range (dB) | 2.5 to 4.5 | 3.79 | 3.62 | 3.58 | 3.92 |
| De-emphasis, low range (dB) | 2.5 to 4.5 | 3.79 | 3.66 | 3.89 | 3.79 |
| Far-end eye, PRBS7 at 5 Gb/s (mV) | at least 200 | 338.1 | 304.8 | 294.4 | 351.7 |
| Crossing jitter, same run (ps) | at most 30 | 24.0 | 6.7 | 12.6 | 27.3 |
| Far-end bit errors, same run | 0 | 0 | 0 | 0 | 0 |
| Total power, high range, 5 Gb/s (mW) | at most 24, tt | 22.11 |  |  |  |
| Output common mode less VDD/2, held data (mV) | -40 to 40 | -7.5 | 2.6 | -0.4 | -14.0 |
| Same, 30 fixed-seed mismatch samples (mV) | -40 to 40 | -17.1 to +3.2 | -7.7 to +12.4 | -9.1 to +8.1 | -24.1 to -4.2 |
| Far-end common mode less VDD/2, PRBS7 (mV) | -40 to 40 | -18.5 | 5.5 | 7.7 | -20.5 |
| Swing of the 1 ns mean of the output common mode, PRBS7 (mV), no row | 40 aimed at | 14.3 | 59.2 | 53.7 | 14.8 |
| Common-mode loop phase margin (deg) | at least 55 | 77.1 | 80.7 | 79.5 | 73.2 |
| PMOS limit-level loop phase margin (deg) | at least 55 | 87.1 | 86.1 | 89.0 | 85.3 |
| NMOS limit-level loop phase margin (deg) | at least 55 | 92.6 | 92.2 | 98.5 | 90.6 |
| Start-up after a 10 ns supply ramp (ns) | at most 1000 | 692 | 620 | 834 | 541 |
| Model eye less the transistors' (%), model | -10 to 10 | +1.1 | +6.1 | +7.3 | -0.5 |
| Model's own de-emphasis, high range (dB), model | 2.5 to 4.5 | 3.59 | 3.51 | 3.48 | 3.90 |
| Far-end eye at 10 Gb/s (mV), stretch | at least 150 | -377 | -372 | -367 | -372 |
| Crossing jitter at 10 Gb/s (ps), stretch | at most 20 | 32.6 | 66.6 | 84.1 | 54.8 |

Every one of the 120 mismatch samples held its data states; each sample is one
chip in its four held states, because the four decks of a sample draw the same
devices. The model's own de-emphasis is a row of this project's own
configuration, not of the specification, and carries its limits. The swing of
the common mode's 1 ns mean is a figure that eye5 prints, with no row.

Each swing figure is the worse of the transitions of 0101 data and those that
end a run of eight. The de-emphasis is that of the transitions that end a run
over the last bit of the run.

The configuration also holds emref to a block row of its own,
emphasis_target_p. The emref testbench keeps the output stage on a transition
bit and divides ten times the PMOS replica current by the stage's source
current. The ratio must lie between 0.596 and 0.750, which is 3.5 dB within
1 dB taken as a current ratio. The following table gives it from the same
run (schematic emref, extracted output stage, about 3 CPU s a corner).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| PMOS replica over stage source current, held | 0.596 to 0.750 | 0.632 | 0.620 | 0.619 | 0.639 |

The ratio is taken from held currents, so it leaves out the boost of the first
transition after a run and checks the servo's target, not the de-emphasis
itself. The NMOS replica returns through 8 and 13 resistor units, so that it
holds the held transition and repeat states at one VTRIM (within 11 mV in the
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
| Output stage (outstage) | 5.07 |
| Leg drivers (four) | 3.78 |
| Pre-driver | 4.27 |
| CML flip-flops and clock buffer | 2.66 |
| emref | 1.99 |
| Common-mode OTA | 0.03 |
| Bias | 0.52 |
| IREF | 0.10 |
| Total | 18.42 (22.11 mW at 1.2 V) |

The output stage takes the largest share and the pre-driver the next, with its
fT doublers (about 0.8 mA for the two chains). Each leg driver decodes the rails with three small
gates, so the rails carry 23u of NMOS and 42u of PMOS gate (D, DB) or 16u and
28u (P, PB) where the two-high stacks put 96u and 178u or 77u and 112u, and the
charge for the switch gates is drawn from the leg drivers' own supply. The
limit is 24 mW, so 1.89 mW (7.9%) of margin is left at tt.

## 8. Layout

The output stage is drawn by layout/outstage.tcl from the kit's device
generators (91.7 by 77.3 um). MP and the MN and MNT row are unit-finger arrays in
common centroid with dummies, the back-termination halves are interleaved about
CT, and every port is labelled on metal. `signoff run signoff/outstage.toml`
checks its DRC and LVS, extracts it and holds the stage alone to one row, the
swing held into 100 ohm. In the CI run of commit 57625e2 it ended SIGNOFF PASS,
with no DRC marker, an LVS match and the planted layout fault caught. The other
blocks are not drawn and are simulated as schematics with estimated wire loads.
The picture is made by layout/plot.py from the GDS that `make layout` builds.

![Output stage layout](plots/outstage_layout.png)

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
into Dp. A bit reaches the output LATENCY after its clock edge. On a transition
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
| VCM | output common mode | mean of CT |

The parameters of the CI run of commit d5cd092, before the fT doubler and the
decoded leg drivers, are given in the following table (high range, model bench
of each corner).

| Parameter | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| IT_P_HIGH (mA) | 5.30 | 5.56 | 5.52 | 5.57 |
| IT_N_HIGH (mA) | 6.59 | 6.28 | 5.86 | 6.73 |
| IS_P_HIGH (mA) | 4.03 | 4.01 | 3.87 | 4.01 |
| IS_N_HIGH (mA) | 3.87 | 3.57 | 3.57 | 4.03 |
| QE_P_HIGH, QE_N_HIGH (fC) | 79.1 | -10.6 | 45.1 | 129.3 |
| QR_P_HIGH (fC) | 193.5 | 102.7 | 126.8 | 126.8 |
| QR_N_HIGH (fC) | 229.3 | 43.5 | 41.7 | 219.7 |
| TR_P_HIGH, TR_N_HIGH (ps) | 20.4 | 28.3 | 420 | 24.7 |
| QF_P_HIGH (fC) | 112.0 | 88.5 | 117.6 | 103.4 |
| QF_N_HIGH (fC) | 116.6 | 89.0 | 125.3 | 98.2 |
| TF_P_HIGH, TF_N_HIGH (ps) | 99.3 | 99.4 | 110.4 | 87.0 |
| EDGE (ps) | 22.8 | 25.6 | 31.4 | 15.8 |
| LATENCY (ps) | 413.5 | 492.1 | 504.8 | 341.9 |
| VCM (mV) | 587.4 | 558.4 | 552.8 | 617.4 |
| R_TERM (ohm) | 49.8 | 54.1 | 54.2 | 45.6 |
| C_OUT (fF) | 355 | 358 | 360 | 350 |

At ss_hot the release time constant stands at the top of its search (three times
the 140 ps window). There the difference between the transitions after a run and
the 0101 transitions has its mean time at 111 ps, late in the window, so the fit
finds no short release, and the eye still agrees within 1%. The low-range
parameters are printed by the same runs. The P and N halves differ by up to 1.3
mA on transition bits, and the difference flows in the common mode, which the
model's load holds at VCM.

### 9.3 Agreement with the transistors

The model bench writes the parameters, runs the model under Icarus on the same
PRBS7 pattern and clock as the transistor eye bench, loads its output currents
into the same pad, package, channel and far-end netlists in ngspice, runs the
transistor eye, and measures both eyes with the same code. The following table
gives the CI run of commit d5cd092, before the fT doubler and the decoded leg
drivers. The release run of commit 7f30419 gives the agreement of section 4
(-0.5 to +7.3%).

| Corner | Model eye (mV) | Transistor eye (mV) | eye_error_pct (limit -10 to 10) | Latency, model less transistors (ps) |
|---|---|---|---|---|
| tt | 338.4 | 357.3 | -5.3 | -3.7 |
| ss_cold | 322.7 | 325.5 | -0.9 | -2.3 |
| ss_hot | 309.9 | 307.7 | +0.7 | -5.4 |
| ff_cold | 351.5 | 369.8 | -4.9 | -4.0 |

The model's crossing jitter (4.9 to 10.6 ps) is well below the transistors'
(3.5 to 19.3 ps), because its edges carry no data-dependent delay of their own.
Jitter is not part of the agreement, and the model must not be used to predict
it.

The model's own levels (model_levels, the levels pattern into the reference
load) against the transistors' of the same block runs are given in the following
table, at tt.

| Figure at tt | Transistors | Model |
|---|---|---|
| 0101 transition swing, high range (mVppd) | 557.6 | 556.1 |
| Run-ending transition swing, high range (mVppd) | 601.3 | 593.9 |
| Steady swing, high range (mVppd) | 396.9 | 394.2 |
| De-emphasis, high range (dB) | 3.61 | 3.56 |
| 0101 transition swing, low range (mVppd) | 289.6 | 291.6 |
| Run-ending transition swing, low range (mVppd) | 325.0 | 325.0 |
| Steady swing, low range (mVppd) | 215.7 | 211.2 |
| De-emphasis, low range (dB) | 3.56 | 3.75 |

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

Four deliberate design slips are kept as patches in faults/ and applied by
`signoff run` to a copy of the project. The following table gives what they must
fail and what the release run of commit 7f30419 found at the four corners (the
layout fault is run by signoff/outstage.toml in CI).

| Fault | Kind | Must fail | Found |
|---|---|---|---|
| OTA inputs swapped in cmota (faults/cmota-inputs-swapped.patch) | circuit | cm_offset | caught, -418.2 to +369.8 mV |
| emref's saturated copy drawn at the replica's size, so its target is 1:1 (faults/emref-target-one-to-one.patch) | circuit | emphasis_target_p | caught, 0.816 to 0.967 |
| the same patch | circuit, moves the model | model_deemphasis_high | caught, 1.27 to 1.64 dB |
| Dp and not Dp swapped at legdrv_p's limit decode gate (faults/legdrv_p-limit-stack-swapped.patch) | logic | deemphasis_high | caught, 0.75 to 1.24 dB |
| A common-centroid finger of MN wired to MNT (faults/outstage-finger-to-mnt.patch, signoff/outstage.toml) | layout | lvs of outstage | caught |

The first emref fault is aimed at the emref testbench (section 4), about 3 CPU s
a corner. The legdrv_p fault stays on deemphasis_high and reruns the levels
bench, because the leg driver testbench takes about 250 CPU s a corner. With the
patch the follower is switched in on transition bits and not on repeated bits.

## 12. Not met and open

The following items stand open in signoff/pending, which CI prints.

| Item | Best figure and reason |
|---|---|
| Far-end eye at 10 Gb/s, stretch | -366.6 to -377.1 mV against at least 150 mV. The CML flip-flops and the pre-driver do not keep up at 10 Gb/s. |
| Jitter at 10 Gb/s, stretch | 32.6 to 84.1 ps against at most 20 ps. |
| Input capacitance of the fT doubler (predrv_cin_ratio, own row) | 0.800 to 0.815 against at most 0.7 (section 4). The doubler halves only the gate-source part, and the gate-drain overlap of a 4u/0.13u device is as large. |
| Swing of the 1 ns mean of the output common mode in PRBS7 (no row) | 14.3 mV at tt and 14.8 mV at ff_cold, but 59.2 mV at ss_cold and 53.7 mV at ss_hot against the 40 mV aimed at. emref's NMOS target holds the held states within 11 mV of one VTRIM, and the lift that is left grows with the rate of run ends, so it comes from the leg drivers' limit edges (doc/notes/output-common-mode-traffic.md). |
| Drawn core | Only the output stage is drawn. legdrv_p, legdrv_n, emref and cmota are simulated as schematics with estimated wire loads. |
| Corner crossings | Not rerun on the fT doubler and the decoded leg drivers. `make crossings` at commit a6f2f4d, judged by signoff: swing_low is 345.7 mVppd at ff_cold with worst-case resistors against 345 mVppd, and the held transition is not held at ff and 85 C at either supply, so cm gives no figure there (-14.4 to +2.5 mV at the other five crossings). The cm bench of commit e4af6c8, whose loading transient starts with the clock at its crossing, reads the same Dp at those two crossings: the delay flip-flop does not hold its zero with the clock stopped at ff and 85 C. The off-leg current is at most 0.0025% of the on-leg current (doc/crossings.md). |

`make release` on a clean clone of commit 7f30419 ended SIGNOFF FAIL on
predrv_cin_ratio alone, the row that stands open above. The model does not cover
the RANGE change (section 9.3).
