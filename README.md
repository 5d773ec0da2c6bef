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
The output stage is drawn (layout/outstage.tcl) and every bench simulates it from
its capacitance extraction; the other blocks are simulated as schematics. The
real-number SystemVerilog model (model/costel_tx.sv) takes its parameters from
block runs at each corner and is held to the transistors' eye. The datasheet,
doc/datasheet.md, gives the design, the figures at every corner, the plots, the
model and what is not met.

The table below gives the figures of `signoff run signoff/costel.toml` made by
.ci/run on a clean clone of commit 7e4c19f on 2026-12-23, with an empty HOME on
an 8-core machine (schematic blocks with the extracted output stage, except the
two model rows; 126 pytest cases passed; SIGNOFF PASS). Every binding row is
met at every corner. The run took 1102 s of wall time and 7160 s of user and
89 s of system CPU time (121 CPU minutes, children included), which .ci/run
prints. Four clean-clone runs of this code on the same shared 8-core machine
(7e4c19f, 1c89c99 and 609a694, and a11d80f before the last held-state fix) took
109 to 136 CPU minutes, so the margin to the 150 minutes that keep a 2-core
machine under two hours is 14 to 41 minutes.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| swing_high (mVppd) | 510 to 690 | 558.5 | 563.5 | 552.5 | 564.5 |
| swing_low (mVppd) | 255 to 345 | 325.1 | 331.2 | 336.2 | 321.4 |
| deemphasis_high (dB) | 2.5 to 4.5 | 3.61 | 3.40 | 3.39 | 3.88 |
| deemphasis_low (dB) | 2.5 to 4.5 | 3.57 | 3.50 | 3.76 | 3.69 |
| eye_5g (mV) | at least 200 | 357.3 | 325.6 | 307.3 | 369.2 |
| jitter_5g (ps) | at most 30 | 17.5 | 3.5 | 19.3 | 19.2 |
| function, bit errors | 0 | 0 | 0 | 0 | 0 |
| power (mW), tt only | at most 24 | 23.81 | | | |
| cm_offset (mV) | -40 to 40 | -7.3 | 3.1 | 0.7 | -13.6 |
| cm_offset_mismatch, 30 samples (mV) | -40 to 40 | -17.9 to +5.9 | -8.2 to +15.4 | -10.0 to +10.0 | -25.5 to -1.2 |
| cm_offset_traffic (mV) | -40 to 40 | 1.4 | 21.6 | 11.2 | -6.9 |
| cm_loop_pm (deg) | at least 55 | 75.6 | 79.4 | 78.4 | 71.8 |
| emphasis_loop_p_pm (deg) | at least 55 | 87.1 | 86.0 | 89.0 | 85.3 |
| emphasis_loop_n_pm (deg) | at least 55 | 93.0 | 92.6 | 99.8 | 90.3 |
| startup (ns) | at most 1000 | 681 | 608 | 826 | 526 |
| model_agreement (%), model | -10 to 10 | -5.4 | -0.9 | +0.8 | -4.6 |
| model_deemphasis_high (dB), model, own row | 2.5 to 4.5 | 3.55 | 3.41 | 3.38 | 4.01 |
| emphasis_target_p, emref bench, own row | 0.596 to 0.750 | 0.632 | 0.620 | 0.619 | 0.639 |
| eye_10g (mV), stretch | at least 150 | -379 | -370 | -382 | -385 |
| jitter_10g (ps), stretch | at most 20 | 28.2 | 30.2 | 46.2 | 25.4 |

All 120 mismatch samples held their states. The four planted faults of
signoff/costel.toml were each caught at all four corners in that run: cmota's
inputs swapped (cm_offset 346.7 to 385.0 mV), emref's target made 1:1 against
emref's own row (0.816 to 0.967) and against the model's de-emphasis (-0.58 to
2.02 dB), and the previous-bit inputs of legdrv_p's limit stack swapped
(deemphasis_high 1.36 to 1.62 dB). The layout fault of signoff/outstage.toml
was caught by LVS. The stretch rows at 10 Gb/s are missed, because the CML
flip-flops and pre-driver do not keep up at that rate.

The long decks take the transient steps chosen against 1 ps runs at tt and
ss_hot (doc/notes/transient-step.md), and cm and loops load their held states
by clock edges with one driver a deck (section 5). At commit 95a0111, with 1 ps
steps and four drivers a deck, the same CI took 336 CPU minutes.

eye5 prints the supply current of each block group. At tt (eye5 of the same run) they were as follows.

| Block group | Current (mA) |
|---|---|
| Output stage (outstage) | 5.24 |
| Leg drivers (four) | 3.14 |
| Pre-driver | 6.13 |
| CML flip-flops and clock buffer | 2.66 |
| emref | 2.01 |
| Common-mode OTA | 0.03 |
| Bias | 0.52 |
| IREF | 0.10 |
| Total | 19.84 (23.81 mW at 1.2 V) |

The drawn output stage measures 91.7 by 77.3 um; `signoff run
signoff/outstage.toml` checks its DRC, LVS and extraction and one row on the
stage alone (the held swing into 100 ohm), and catches the planted layout fault.
Its layout is shown in doc/plots/outstage_layout.png (made by layout/plot.py).

The crossings of the specification's ranges (doc/crossings.md) and the longer
sweeps (doc/sweeps.md) are run outside CI by make targets that write those pages
themselves. Every open item and its reason stand in signoff/pending, which CI
prints. The design failures met so far and their fixes are in doc/notes/, and
the design review of the plan in doc/design_review.rst.

## 4. Commands

signoff is a tool the project needs (installed on the build machine). It runs
the benches at the corners of signoff/corners.toml and judges each figure. Its
last line is the verdict, and only SIGNOFF PASS is signed off. The runs of
signoff/costel.toml and signoff/outstage.toml both end SIGNOFF PASS. The items
of signoff/pending, which CI prints, are the two 10 Gb/s stretch rows, which
signoff prints as missed and which gate nothing, and two rows of
signoff/crossings.toml, which runs outside CI.

| Command | What it does |
|---|---|
| `make setup` | Installs the Python packages of requirements.txt (numpy, pytest, matplotlib, klayout) and, where it is missing, Icarus Verilog from the distribution; every target below that needs them runs it first |
| `make eye` | The main job: draws the output stage, then runs the 5 Gb/s PRBS7 eye through the channel at tt, printing eye height, jitter, bit errors, common mode, power and each block's supply current (about 4 CPU minutes) |
| `make test` | The tests: `python3 -m pytest -q tests/cases`, then `make layout` and `signoff run` of signoff/outstage.toml and signoff/costel.toml |
| `make release` | `signoff run signoff/costel.toml --release`, the release bars, at which every open item of signoff/pending fails |
| `make layout` | Draws the output stage from layout/outstage.tcl into build/layout/outstage.gds |
| `make model` | The model's block runs, the model under Icarus and the transistor eye at tt, printing eye_error_pct and every parameter (about 7 CPU minutes) |
| `make plots` | Runs the model bench at tt and draws doc/plots/eye_5g_tt.png and levels_tt.png with benches/plots.py, and the layout picture with layout/plot.py |
| `make crossings` | `signoff run signoff/crossings.toml`, which holds the short benches to the specification's limits at the corner crossings, then writes doc/crossings.md from signoff's own table (outside CI) |
| `make sweeps` | The long sweeps (levels over mismatch, 100 ns supply ramp, RANGE change in traffic, held data then PRBS7), written to doc/sweeps.md (outside CI) |

## 5. Benches and measurement

The whole-driver decks are in benches/ (levels, eye5, eye10 and startup, and
the circuits of cm and loops, which benches/cm.py and benches/loops.py run), the block decks in
benches/blocks/, and the bench environment in benches/include/: the 50 ohm CML
sources, the pad and package (1.2 pF, 1 nH, 0.3 pF), the lumped channel and the
100 ohm far end. The channel's pytest case measured 0.086 dB of differential
insertion loss at DC, 5.98 dB at 2.5 GHz and 8.95 dB at 5 GHz between 100 ohm
ends. The PRBS7 and levels patterns in benches/patterns/ are generated by
costel/patterns.py (`make patterns`). The transient step of each long deck was
chosen from runs at tt and ss_hot against a 1 ps run (doc/notes/transient-step.md).

cm and loops load their held data states the way the product does, one driver
a deck: a transient of 1.2 ns in which two clock edges write static data into
the flip-flops (for the held transition, data that is zero around the first
edge only), then an operating point seeded by .nodeset with every node of that
transient's last point. That operating point is the common-mode loop's settled
state, so no run waits out the loop. The transient starts with the clock at its
crossing, so that no latch starts balanced, and its starting point comes from
the repeat deck's operating point where there is one, else from guesses near
the state, else from the logic levels alone (latches, rails and the leg
drivers' decoded levels), else from none, and last from each set of guesses
with ngspice's transient operating point. A start that fails, or whose operating point needs
gmin stepping, gives way to the next, and each such fallback is logged. Each
case fails unless Dn and Dp lie beyond 80% of the CML swing, measured on the
same point, with the signs of its state (doc/notes/bench-held-states.md).

The block decks are benches of signoff/costel.toml, run by `signoff sim` while
a block is designed. `signoff run` runs only the benches that a row names, so
of these only emref and predrv run in CI, for their rows emphasis_target_p and
predrv_cin_ratio.

Waveforms are measured by the Python package costel, which needs numpy alone
(scipy, which the specification names for this code, is not needed and not
installed): eye height, jitter,
bit errors, common mode and the swing of its 1 ns running mean; bit levels, swing and de-emphasis; held data states,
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
reruns quickly. The model's self-checking testbench is in tests/model/, and
pytest runs it under Icarus (tests/cases/test_model.py).
