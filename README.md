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
.ci/run on a clean clone of commit d5cd092 on 2026-12-23 (schematic blocks with
the extracted output stage, except the two model rows; 80 pytest cases passed,
SIGNOFF OPEN, 1421 s of wall time on 8 cores). Every binding row is met at every
corner except cm_offset_mismatch, named after the table.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| swing_high (mVppd) | 510 to 690 | 558 | 563 | 552 | 563 |
| swing_low (mVppd) | 255 to 345 | 325 | 331 | 336 | 321 |
| deemphasis_high (dB) | 2.5 to 4.5 | 3.61 | 3.39 | 3.37 | 3.88 |
| deemphasis_low (dB) | 2.5 to 4.5 | 3.56 | 3.49 | 3.74 | 3.69 |
| eye_5g (mV) | at least 200 | 357 | 326 | 308 | 370 |
| jitter_5g (ps) | at most 30 | 17.5 | 3.5 | 19.3 | 19.2 |
| function, bit errors | 0 | 0 | 0 | 0 | 0 |
| power (mW), tt only | at most 24 | 23.80 | | | |
| cm_offset (mV) | -40 to 40 | -7.3 | 3.1 | 0.7 | -13.6 |
| cm_offset_traffic (mV) | -40 to 40 | 1.4 | 21.5 | 11.2 | -6.9 |
| cm_loop_pm (deg) | at least 55 | 75.6 | 79.4 | 78.4 | 71.8 |
| emphasis_loop_p_pm (deg) | at least 55 | 87.1 | 86.0 | 89.0 | 85.3 |
| emphasis_loop_n_pm (deg) | at least 55 | 93.0 | 92.6 | 99.8 | 90.3 |
| startup (ns) | at most 1000 | 681 | 608 | 826 | 526 |
| model_agreement (%), model | -10 to 10 | -5.3 | -0.9 | +0.7 | -4.9 |
| model_deemphasis_high (dB), model, own row | 2.5 to 4.5 | 3.56 | 3.41 | 3.39 | 3.99 |
| eye_10g (mV), stretch | at least 150 | -379 | -370 | -382 | -385 |
| jitter_10g (ps), stretch | at most 20 | 28.2 | 30.2 | 46.2 | 25.4 |

The four planted faults of signoff/costel.toml (cmota inputs swapped, emref's
target made 1:1 against both deemphasis_high and the model's own de-emphasis,
and the previous-bit inputs of legdrv_p's limit stack swapped) were each caught
at all four corners in that run, and the layout fault of signoff/outstage.toml
by LVS. The stretch rows at 10 Gb/s are missed, because the CML flip-flops and
pre-driver do not keep up at that rate.

Since that run the circuits are unchanged, and the benches have changed in two
ways. The long decks take coarser transient steps (eye5 2 ps, levels 5 ps,
eye10 and the model's drive deck 1 and 2 ps), chosen against 1 ps runs at tt and
ss_hot (doc/notes/transient-step.md). cm and loops load their held states by
clock edges, with no .ic on any latch output (section 5). A clean-clone .ci/run
of commit 3c0e81d was started on 2026-12-23 on 8 cores and had not finished when
this page was written. By then its levels and eye5 benches had given the table's
figures within their margins at all four corners (swing_high 558.5, 563.5, 552.5
and 564.5 mVppd, eye 357.3, 325.6, 307.3 and 369.2 mV, power 23.81 mW at tt),
its cm bench gave -7.3, 3.1, 0.7 and -13.6 mV as before, and 117 of the 120
mismatch samples held their states (tt -20.1 to -3.7 mV, ss_cold -10.3 to
+17.0 mV, ss_hot -11.3 to +10.9 mV, ff_cold -27.5 to -9.9 mV). In ss_cold
samples 18, 20 and 24 the starting point of the loading transient did not
converge, so cm_offset_mismatch stays on the pending list. The same samples cost
1 to 10 CPU minutes each (about 5 at ss_cold), because the starting point of
each loading transient needs gmin stepping or the transient operating point, so
the CI's CPU time is far above the 150 minutes that keep it under two hours on
a 2-core machine. This stands open in signoff/pending (ci-cpu-time) and in
doc/notes/bench-held-states.md.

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
| Total | 19.84 (23.80 mW at 1.2 V) |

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
signoff/costel.toml now ends SIGNOFF OPEN, because the items of signoff/pending
are open; that of signoff/outstage.toml ends SIGNOFF PASS.

| Command | What it does |
|---|---|
| `make setup` | Installs the Python packages of requirements.txt (numpy, pytest, matplotlib, klayout) and, where it is missing, Icarus Verilog from the distribution; every target below that needs them runs it first |
| `make eye` | The main job: draws the output stage, then runs the 5 Gb/s PRBS7 eye through the channel at tt, printing eye height, jitter, bit errors, common mode, power and each block's supply current (about 4 CPU minutes) |
| `make test` | The tests: `python3 -m pytest -q tests/cases`, then `make layout` and `signoff run` of signoff/outstage.toml and signoff/costel.toml |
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

cm and loops load their held data states the way the product does: a transient
of 1.2 ns in which two clock edges write static data into the flip-flops (for
the held transition, data that is zero around the first edge only), then an
operating point seeded by .nodeset with every node of that transient's last
point. That operating point is the common-mode loop's settled state, so no run
waits out the loop. Each case fails unless Dn and Dp lie beyond 80% of the CML
swing, measured on the same point, with the signs of its state.
The block decks are benches of signoff/costel.toml with no row, run by
`signoff sim` while a block is designed. The emref block deck reads the output
stage's device currents by name, so it is run with `--schematic`.

Waveforms are measured by the Python package costel, which needs numpy alone
(scipy, which the specification names for this code, is not needed and not
installed): eye height, jitter,
bit errors and common mode; bit levels, swing and de-emphasis; held data states,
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
