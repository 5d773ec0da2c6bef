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

The table below gives the figures of `make release` (`signoff run
signoff/costel.toml --release`) on a clean clone of commit 7f30419 on
2026-12-24, with an empty HOME on an 8-core machine (schematic blocks with the
extracted output stage, except the two model rows). The run took 1176 s of wall
time and 134 CPU minutes. Every row of the specification is met at every corner.
The run ends SIGNOFF FAIL on one row alone, predrv_cin_ratio of this project's
own configuration, which is missed at every corner and stands in signoff/pending
with its three attempts.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| swing_high (mVppd) | 510 to 690 | 561.3 | 570.2 | 564.4 | 561.0 |
| swing_low (mVppd) | 255 to 345 | 326.7 | 321.5 | 329.6 | 324.1 |
| deemphasis_high (dB) | 2.5 to 4.5 | 3.79 | 3.62 | 3.58 | 3.92 |
| deemphasis_low (dB) | 2.5 to 4.5 | 3.79 | 3.66 | 3.89 | 3.79 |
| eye_5g (mV) | at least 200 | 338.1 | 304.8 | 294.4 | 351.7 |
| jitter_5g (ps) | at most 30 | 24.0 | 6.7 | 12.6 | 27.3 |
| function, bit errors | 0 | 0 | 0 | 0 | 0 |
| power (mW), tt only | at most 24 | 22.11 |  |  |  |
| cm_offset (mV) | -40 to 40 | -7.5 | 2.6 | -0.4 | -14.0 |
| cm_offset_mismatch, 30 samples (mV) | -40 to 40 | -17.1 to +3.2 | -7.7 to +12.4 | -9.1 to +8.1 | -24.1 to -4.2 |
| cm_offset_traffic (mV) | -40 to 40 | -18.5 | 5.5 | 7.7 | -20.5 |
| cm_loop_pm (deg) | at least 55 | 77.1 | 80.7 | 79.5 | 73.2 |
| emphasis_loop_p_pm (deg) | at least 55 | 87.1 | 86.1 | 89.0 | 85.3 |
| emphasis_loop_n_pm (deg) | at least 55 | 92.6 | 92.2 | 98.5 | 90.6 |
| startup (ns) | at most 1000 | 692 | 620 | 834 | 541 |
| model_agreement (%), model | -10 to 10 | +1.1 | +6.1 | +7.3 | -0.5 |
| model_deemphasis_high (dB), model, own row | 2.5 to 4.5 | 3.59 | 3.51 | 3.48 | 3.90 |
| emphasis_target_p, emref bench, own row | 0.596 to 0.750 | 0.632 | 0.620 | 0.619 | 0.639 |
| predrv_cin_ratio, predrv bench, own row | at most 0.7 | 0.805 | 0.809 | 0.815 | 0.800 |
| cm_ac_mvpp (mV), eye5, no row | 40 aimed at | 14.3 | 59.2 | 53.7 | 14.8 |
| eye_10g (mV), stretch | at least 150 | -377 | -372 | -367 | -372 |
| jitter_10g (ps), stretch | at most 20 | 32.6 | 66.6 | 84.1 | 54.8 |

All 120 mismatch samples held their states. The four planted faults of
signoff/costel.toml were each caught at all four corners in that run: cmota's
inputs swapped (cm_offset from -418.2 to +369.8 mV), emref's target made 1:1
against emref's own row (0.816 to 0.967) and against the model's de-emphasis
(1.27 to 1.64 dB), and the previous bit and its complement swapped at legdrv_p's
limit decode gate (deemphasis_high 0.75 to 1.24 dB). The layout fault of
signoff/outstage.toml is caught by LVS. The stretch rows at 10 Gb/s are missed,
because the CML flip-flops and pre-driver do not keep up at that rate.
cm_ac_mvpp is the peak-to-peak of the 1 ns running mean of the output common
mode over the PRBS7 part of eye5. It is over the 40 mV aimed at in the slow
corners and has no row yet (signoff/pending).

.ci/run on a clean clone of commit 57625e2, the same design and benches with
these pages and the plots updated, passed with an empty HOME on the same
machine: 131 pytest cases passed, signoff/outstage.toml ended SIGNOFF PASS and
signoff/costel.toml SIGNOFF OPEN on predrv_cin_ratio alone. It took 1296 s of
wall time and 8370 s of user and 92 s of system CPU time (141 CPU minutes,
children included), which .ci/run prints, so the margin to the 150 minutes that
keep a 2-core machine under two hours is 9 minutes. Earlier clean-clone runs of
the design before the doubler took 109 to 136 CPU minutes.

The long decks take the transient steps chosen against 1 ps runs at tt and
ss_hot (doc/notes/transient-step.md), and cm and loops load their held states
by clock edges with one driver a deck (section 5). At commit 95a0111, with 1 ps
steps and four drivers a deck, the same CI took 336 CPU minutes.

eye5 prints the supply current of each block group. At tt (eye5 of the same run)
they were as follows.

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
last line is the verdict, and only SIGNOFF PASS is signed off. The run of
signoff/outstage.toml ends SIGNOFF PASS. The run of signoff/costel.toml ends
SIGNOFF OPEN, because its row predrv_cin_ratio is missed and stands in
signoff/pending, so Costel is not signed off. The other items of
signoff/pending, which CI prints, are the two 10 Gb/s stretch rows, which
signoff prints as missed and which gate nothing, the traffic common-mode swing
(no row), the undrawn core and two rows of signoff/crossings.toml, which runs
outside CI.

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
predrv_cin_ratio.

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
reruns quickly. The model's self-checking testbench is in tests/model/, and
pytest runs it under Icarus (tests/cases/test_model.py).
