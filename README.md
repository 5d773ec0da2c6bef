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
521ed51 on 2026-12-25, with an empty HOME on an 8-core machine (the five cells
extracted as above, except the two model rows). pytest passed 140 cases, each
drawn cell's configuration ended SIGNOFF PASS, and signoff/costel.toml ended
SIGNOFF OPEN: model_agreement is missed at ss_hot and predrv_cin_ratio at every
corner, and both stand in signoff/pending with three recorded attempts. All
120 mismatch samples held their states. The run took 2170 s of wall time and
13774 s of user and 148 s of system CPU time (232 CPU minutes, children
included), which .ci/run prints. That is over the 150 CPU minutes that keep a
2-core machine under two hours. The same .ci/run of the design before the
fast common-mode path (commit 4dc9523) took 2193 s and 215 CPU minutes on the
same machine, where an earlier 8-core machine had given 119, so most of the
excess is this machine's speed, and the fast path adds about 17 CPU minutes,
14 of them in the 120 cm samples. The CPU time stands in signoff/pending. The
later commits change no cell, bench or GDS.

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

The smallest margins of the met rows are swing_low at ss_hot (16.1 mVppd to
its 345 mVppd bound, 4.7%), which is the next row to mend, power at tt
(1.83 mW, 7.6%) and the jitter at ff_cold (6.8 ps, 23%). The common mode in
traffic keeps 28.1 mV (70%) at ff_cold. cmota carries a 9.6 pF fast path from
CT to VTRIM and VTRIM steers half of the N source, so the common mode holds
within nanoseconds when the data start, where the loop alone needed 50 to
100 ns (doc/notes/output-common-mode-first-period.md). The planted faults were
each caught at every corner in that run: cmota's inputs swapped (cm_offset
+442.2 to +502.9 mV, and cmota_offset beyond 35 mV in all 120 samples of
cmota's own configuration), emref's target made 1:1 (emphasis_target_p 0.816
to 0.967, model_deemphasis_high 1.26 to 1.97 dB), S and SB swapped at
legdrv_p's limit gate (legdrv_p_settle 604.9 to 609.0 ps) and an MN finger
wired to MNT in the output stage (LVS, MN 95 um against 100 um).

The common mode in traffic is also held at fast, hot silicon and under
mismatch by signoff/traffic.toml, which `make traffic` runs outside CI. Its
run on the tree of commit 521ed51 gave the figures below (mean over the first
PRBS7 period and its 4-bit tail, after a held zero and the 0101 preamble, limit
-40 to 40 mV).

| Case | cm_offset_traffic (mV) |
|---|---|
| tt | -10.7 |
| ff, 1.14 V, 85 C (ff_hot_low) | -15.8 |
| ff, 1.26 V, 85 C (ff_hot_high) | -21.2 |
| tt, ten fixed-seed mismatch samples | -23.5 to +5.8 |
| ff_hot_high, ten fixed-seed mismatch samples | -32.3 to -8.2 |

eye5 prints the supply current of each block group. At tt (the eye5 run of the
same CI run) they were as follows.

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

The five drawn cells are listed below with their size, the extracted wiring
capacitance and the row that their own configuration (signoff/CELL.toml, kind
analog) holds them to, from that configuration's run in the same CI run.
Each configuration checks DRC and LVS, extracts the cell and simulates its row
on the extraction at the four corners. doc/plots/core_layout.png (made by
layout/plot.py) shows them side by side.

| Cell | Size (um) | Wiring (fF) | Row | Worst figure | Limit |
|---|---|---|---|---|---|
| outstage | 91.7 x 77.3 | 409 | outstage_swing, held swing into 100 ohm (mVppd) | 594.2 (ff_cold) | 540 to 660 |
| cmota | 233.6 x 58.4 | 224 | cmota_offset, 30 samples a corner (mV) | -18.6 (ff_cold) | -35 to 35 |
| emref | 172.9 x 123.6 | 750 | emref_servo_ratio, 30 samples a corner | 0.618 (tt) | 0.596 to 0.750 |
| legdrv_p | 35.6 x 48.9 | 89 | legdrv_p_settle, G settled after its rail edge (ps) | 269.4 (ss_hot) | at most 300 |
| legdrv_n | 34.5 x 51.0 | 83 | legdrv_n_settle (ps) | 277.6 (ss_hot) | at most 300 |

The crossings of the specification's ranges (doc/crossings.md, `make
crossings` on the tree of commit 521ed51) and the longer sweeps (doc/sweeps.md,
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
nothing, one row of signoff/crossings.toml, which runs outside CI, and the CPU
time of .ci/run.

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
