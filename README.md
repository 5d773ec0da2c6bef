# Costel

Costel is a 5 Gb/s differential transmit driver for an optical-module retimer on
IHP SG13G2. A half-VDD current-mode H-bridge with a 100 ohm rppd back-termination
launches a 600 mVppd transition swing (300 mVppd with RANGE low). Its PMOS and
NMOS current sources drop into triode on repeated bits, so the steady swing falls
to about two thirds (3.5 dB of de-emphasis) without a separate tap driver. The
limit level that does this is set by servos on 1/10 replicas of the output stage.

## 1. Block diagram

```
 DINP/N -> xret (cmldff) -Dn-+-> xpre (predrv) -D,P rails-> xlp[ab] (legdrv_p) -GPA,GPB-> xout (outstage) -> OUTP/N
 CKP/N  -> xck (ckbuf) -CK->  |                             xln[ab] (legdrv_n) -GNA,GNB->    CT -> xcm (cmota) -> VTRIM
                             +-> xdly (cmldff) -Dp-> xpre
 IREF, RANGE -> xbias (bias) -> VBP, VBN, VTRIMH, VBT, VBPS, VBLP, VBLN
                xemr (emref) -> VLPF, VLNF (limit levels of the leg drivers)
```

Every block is one SPICE subcircuit in cells/. The flip-flop (cmldff.spice) and
the top level (costel_tx.spice, with costel_core, whose supplies and loop nodes
are reached one by one by the benches) are hierarchy levels.

## 2. Pins

The IP has the following pins.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V supply and ground |
| DINP, DINN | input | Data, CML, 0.4 V single-ended swing below VDD |
| CKP, CKN | input | Full-rate clock, CML, rising edge at mid-bit |
| RANGE | input | CMOS, high selects 600 mVppd, low 300 mVppd |
| IREF | input | 100 uA reference current sunk by the IP |
| OUTP, OUTN | output | Driver outputs to the pads |

## 3. Status and results

Every block is at transistor level and the whole driver runs in every bench.
The drawn core is the output stage, the leg drivers, emref and cmota, each
drawn by a Magic script of its own in layout/. Every bench of
signoff/costel.toml simulates those five cells from signoff's capacitance
extraction, in which layout/merge.py writes equal fingers once with m (section
5), and the other blocks (pre-driver, flip-flops, clock buffer, bias) as
schematics with estimated wire loads. The real-number SystemVerilog model
(model/costel_tx.sv) takes its parameters from block runs at each corner and is
held to the transistors' eye. The datasheet, doc/datasheet.md, gives the
design, the figures at every corner, the plots, the model and what is not met.

The table below gives the figures of .ci/run on a clean clone of commit
5a1e7ec on 2026-12-24, with an empty HOME on an 8-core machine (the five cells
extracted as above, except the two model rows). pytest passed 139 cases, each
drawn cell's configuration ended SIGNOFF PASS, and signoff/costel.toml ended
SIGNOFF OPEN: model_agreement is missed at ss_hot and predrv_cin_ratio at every
corner, and both stand in signoff/pending with three recorded attempts. The run
took 1138 s of wall time and 7023 s of user and 107 s of system CPU time (119
CPU minutes, children included), which .ci/run prints, so 31 minutes are left
of the 150 that keep a 2-core machine under two hours. All 120 mismatch samples
held their states. `make test` on 4756b8e, before the held-state loading took
1 Tohm from every node to ground, gave the same figures but lost ss_cold
sample 3 (doc/notes/bench-held-states.md). The later commits change no cell,
bench or GDS.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| swing_high (mVppd) | 510 to 690 | 567.1 | 570.0 | 564.4 | 565.3 |
| swing_low (mVppd) | 255 to 345 | 327.7 | 322.2 | 330.8 | 323.5 |
| deemphasis_high (dB) | 2.5 to 4.5 | 3.82 | 3.64 | 3.56 | 3.92 |
| deemphasis_low (dB) | 2.5 to 4.5 | 3.90 | 3.79 | 4.02 | 3.85 |
| eye_5g (mV) | at least 200 | 342.1 | 294.8 | 267.4 | 355.3 |
| jitter_5g (ps) | at most 30 | 18.8 | 7.1 | 22.9 | 22.8 |
| function, bit errors | 0 | 0 | 0 | 0 | 0 |
| power (mW), tt only | at most 24 | 22.21 |  |  |  |
| cm_offset (mV) | -40 to 40 | -6.7 | 1.9 | -0.6 | -12.2 |
| cm_offset_mismatch, 30 samples (mV) | -40 to 40 | -17.0 to +5.1 | -8.7 to +12.8 | -9.0 to +9.0 | -23.6 to +0.8 |
| cm_offset_traffic (mV) | -40 to 40 | -33.7 | -22.7 | -25.6 | -27.4 |
| cm_loop_pm (deg) | at least 55 | 73.9 | 76.7 | 76.3 | 69.4 |
| emphasis_loop_p_pm (deg) | at least 55 | 87.1 | 86.0 | 89.0 | 85.3 |
| emphasis_loop_n_pm (deg) | at least 55 | 92.6 | 92.1 | 98.5 | 90.5 |
| startup (ns) | at most 1000 | 696 | 623 | 838 | 544 |
| model_agreement (%), model | -10 to 10 | +1.2 | +2.9 | +10.2 (missed) | -2.3 |
| model_deemphasis_high (dB), model, own row | 2.5 to 4.5 | 3.66 | 3.46 | 3.41 | 3.94 |
| emphasis_target_p, emref bench, own row | 0.596 to 0.750 | 0.632 | 0.620 | 0.619 | 0.639 |
| predrv_cin_ratio, predrv bench, own row | at most 0.7 | 0.805 | 0.809 | 0.815 | 0.800 |
| cm_ac_mvpp (mV), eye5, no row | 40 aimed at | 14.2 | 66.0 | 47.4 | 19.0 |
| eye_10g (mV), stretch | at least 150 | -375 | -364 | -364 | -372 |
| jitter_10g (ps), stretch | at most 20 | 35.6 | 88.9 | 80.5 | 63.5 |

The smallest margins of the met rows are the common mode in traffic at tt
(6.3 mV, 16%), the jitter at ss_hot and ff_cold (7.1 and 7.2 ps, 24%) and
cm_offset_mismatch at ff_cold (16.4 mV, 41%). Drawing legdrv_p cost the eye
at ss_hot 27 mV and moved the common mode in traffic down by 8 to 33 mV
(doc/notes/model-agreement-drawn-drivers.md), and the cmota mirror was
enlarged when the first run on the drawn core left cm_offset_mismatch 1.6 mV
to spare (doc/notes/cmota-layout.md). The planted faults were each caught at every corner in that run: cmota's
inputs swapped (cm_offset +340.1 to +370.4 mV, and cmota_offset +515.3 to
+570.0 mV in all 120 samples of cmota's own configuration), emref's target made
1:1 (emphasis_target_p 0.816 to 0.967, model_deemphasis_high 1.55 to 1.70 dB),
S and SB swapped at legdrv_p's limit gate (legdrv_p_settle 604.9 to 609.0 ps)
and an MN finger wired to MNT in the output stage (LVS).

eye5 prints the supply current of each block group. At tt (the eye5 run of the
same CI run) they were as follows.

| Block group | Current (mA) |
|---|---|
| Output stage (outstage) | 5.03 |
| Leg drivers (four) | 3.82 |
| Pre-driver | 4.36 |
| CML flip-flops and clock buffer | 2.66 |
| emref | 1.99 |
| Common-mode OTA | 0.03 |
| Bias | 0.52 |
| IREF | 0.10 |
| Total | 18.50 (22.21 mW at 1.2 V) |

The five drawn cells are listed below with their size, the extracted wiring
capacitance and the row that their own configuration (signoff/CELL.toml, kind
analog) holds them to, from that configuration's run in the same CI run.
Each configuration checks DRC and LVS, extracts the cell and simulates its row
on the extraction at the four corners. doc/plots/core_layout.png (made by
layout/plot.py) shows them side by side.

| Cell | Size (um) | Wiring (fF) | Row | Worst figure | Limit |
|---|---|---|---|---|---|
| outstage | 91.7 x 77.3 | 404 | outstage_swing, held swing into 100 ohm (mVppd) | 594.2 (ff_cold) | 540 to 660 |
| cmota | 108.9 x 58.4 | 120 | cmota_offset, 30 samples a corner (mV) | -20.9 (ff_cold) | -35 to 35 |
| emref | 172.9 x 123.6 | 750 | emref_servo_ratio, 30 samples a corner | 0.618 (tt) | 0.596 to 0.750 |
| legdrv_p | 35.6 x 48.9 | 89 | legdrv_p_settle, G settled after its rail edge (ps) | 269.4 (ss_hot) | at most 300 |
| legdrv_n | 34.5 x 51.0 | 83 | legdrv_n_settle (ps) | 277.6 (ss_hot) | at most 300 |

The crossings of the specification's ranges (doc/crossings.md, `make
crossings` at 0f76dd2 on the drawn core) and the longer sweeps (doc/sweeps.md,
not rerun on the drawn core) are run outside CI by make targets that write
those pages themselves. Every open item and its reason stand in
signoff/pending, which CI prints. The design failures met so far and their
fixes are in doc/notes/, and the design review of the plan in
doc/design_review.rst.

## 4. Commands

signoff is a tool the project needs (installed on the build machine). It runs
the benches at the corners of signoff/corners.toml and judges each figure. Its
last line is the verdict, and only SIGNOFF PASS is signed off. The runs of the
five drawn cells' configurations end SIGNOFF PASS. The run of
signoff/costel.toml ends SIGNOFF OPEN, because its rows model_agreement (at
ss_hot) and predrv_cin_ratio are missed and stand in signoff/pending, so Costel
is not signed off. The other items of signoff/pending, which CI prints, are the
two 10 Gb/s stretch rows, which signoff prints as missed and which gate
nothing, the traffic common-mode swing (no row) and two rows of
signoff/crossings.toml, which runs outside CI.

| Command | What it does |
|---|---|
| `make setup` | Installs the Python packages of requirements.txt (numpy, pytest, matplotlib, klayout) and, where it is missing, Icarus Verilog from the distribution; every target below that needs them runs it first |
| `make eye` | The main job: draws and extracts the core, then runs the 5 Gb/s PRBS7 eye through the channel at tt, printing eye height, jitter, bit errors, common mode, power and each block's supply current (about 4 CPU minutes) |
| `make test` | The tests: `python3 -m pytest -q tests/cases`, then `make layout` and `signoff run` of each drawn cell's configuration (signoff/CELL.toml for every cell of DRAWN in the Makefile) and of signoff/costel.toml |
| `make release` | `signoff run signoff/costel.toml --release`, the release bars, at which every open item of signoff/pending fails |
| `make layout` | Draws the five cells of the core from layout/CELL.tcl into build/layout/CELL.gds (`make layout-CELL` for one), then extracts each with `signoff extract` and writes its equal fingers once into build/merged/CELL.spice (`make merged-CELL`) |
| `make model` | The model's block runs, the model under Icarus and the transistor eye at tt, printing eye_error_pct and every parameter (about 7 CPU minutes) |
| `make plots` | Runs the model bench at tt and draws doc/plots/eye_5g_tt.png and levels_tt.png with benches/plots.py, and the picture of the drawn core (doc/plots/core_layout.png) with layout/plot.py |
| `make crossings` | `signoff run signoff/crossings.toml`, which holds the short benches to the specification's limits at the corner crossings, then writes doc/crossings.md from signoff's own table (outside CI) |
| `make traffic` | `signoff run signoff/traffic.toml`, which holds eye5's common mode over the first PRBS7 period to the specification's limit at tt and at fast, hot silicon at both supplies, and over ten fixed-seed mismatch samples at tt and at fast, hot silicon at 1.26 V (about 23 eye5 runs, outside CI) |
| `make sweeps` | The long sweeps (levels over mismatch, 100 ns supply ramp, RANGE change in traffic, held data then PRBS7), written to doc/sweeps.md (outside CI) |

## 5. Benches and measurement

The whole-driver decks are in benches/ (levels, eye5, eye10 and startup, and the
circuits of cm and loops, which benches/cm.py and benches/loops.py run), the
block decks in benches/blocks/, and the bench environment in benches/include/:
the 50 ohm CML sources, the pad and package (1.2 pF, 1 nH, 0.3 pF), the lumped
channel and the 100 ohm far end. The channel's pytest case measured 0.086 dB of
differential insertion loss at DC, 5.98 dB at 2.5 GHz and 8.95 dB at 5 GHz
between 100 ohm ends. The PRBS7 and levels patterns in benches/patterns/ are
generated by costel/patterns.py (`make patterns`). The transient step of each
long deck was chosen from runs at tt and ss_hot against a 1 ps run
(doc/notes/transient-step.md).

cm and loops load their held data states the way the product does, one driver a
deck: a transient of 1.2 ns in which two clock edges write static data into the
flip-flops (for the held transition, data that is zero around the first edge
only), then an operating point seeded by .nodeset with every node of that
transient's last point. That operating point is the common-mode loop's settled
state, so no run waits out the loop. The transient starts with the clock at its
crossing, so that no latch starts balanced, and its starting point comes from
the repeat deck's operating point where there is one, else from guesses near the
state, else from the logic levels alone (latches, rails and the leg drivers'
decoded levels), else from none, and last from each set of guesses with
ngspice's transient operating point. A start that fails, or whose operating
point needs gmin stepping, gives way to the next, and each such fallback is
logged. Each case fails unless Dn and Dp lie beyond 80% of the CML swing,
measured on the same point, with the signs of its state
(doc/notes/bench-held-states.md).

The block decks are benches of signoff/costel.toml, run by `signoff sim` while
a block is designed. `signoff run` runs only the benches that a row names, so
of these only emref and predrv run in CI, for their rows emphasis_target_p and
predrv_cin_ratio. Each drawn cell has a short bench of its own in
benches/blocks/ (outstage in benches/outstage_tb.sp) for the row of its
configuration. Those benches are biased from bench currents into kit-device
diodes and loaded with kit devices, and use no behavioural source.

Magic extracts every finger as a device of its own, which made the drawn core's
extraction three times as many MOS instances as its schematics and the
held-state decks 2.4 times as slow. `make layout` therefore writes each cell's
extraction again with equal fingers (same nets, sizes and junction areas)
written once with m, which the kit's MOS subcircuit multiplies exactly
(layout/merge.py), and the models configurations give it to signoff as the
cell's `extracted` netlist, which signoff checks against the schematic and
against its own extraction's capacitance. eye5 at tt gave the same figures
from both netlists (doc/notes/extracted-fingers-cpu.md). The drawn cells' own
configurations simulate signoff's extraction as it is.

Waveforms are measured by the Python package costel, which needs numpy alone
(scipy, which the specification names for this code, is not needed and not
installed): eye height, jitter, bit errors, common mode and the swing of its 1
ns running mean; bit levels, swing and de-emphasis; held data states,
common-mode offset, loop phase margin and start-up settling. Its pytest cases in
tests/cases/ use synthetic waveforms with known answers.

The model benches are two command benches of benches/model.py. `model` runs the
output stage's impedance and the whole driver on the levels pattern in both
ranges (benches/model/zout.sp and drive.sp), turns the pin currents into the
model's parameters (costel/characterise.py), runs the model under Icarus with
benches/model/pattern_tb.sv, loads its currents into the pad, package, channel
and far end (benches/model/network.sp) and into the reference load
(reference.sp), runs the transistor eye and prints eye_error_pct.
`model_levels` stops after the model's own levels, so the fault aimed at it
reruns quickly. Besides the levels and charges of each half, the model takes
the later or earlier crossing of a transition that ends a run (RUN_SHIFT_HIGH,
RUN_SHIFT_LOW) from the drive runs. The model's self-checking testbench is in tests/model/, and
pytest runs it under Icarus (tests/cases/test_model.py).
