# fT doubler restored in the pre-driver

Each chain of the pre-driver again starts with an fT doubler. Its two half pairs
each have one signal gate and one reference gate, with the drains
cross-connected, and a plain CML gain stage follows before the CML-to-CMOS
converters. The reference gates of both chains share one level, made inside the
pre-driver from a replica of the latch load. The figures below come from the
schematic.

## 1. Design

The stages of one chain are listed in the table below. The converters and the
rail buffers are unchanged.

| Stage | Devices | Current | Reason |
|---|---|---|---|
| fT doubler | 4u/0.13u halves, 1.3 kohm rppd loads | 2 x 0.2 mA | gain near one, short gates for gain and isolated bits (section 3.1) |
| Gain stage | 8u/0.13u pair, 1.3 kohm rppd loads | 0.4 mA | the doubler's swing is smaller than the flip-flop's, so the pair is twice the old input pair |
| Converters | 4u/0.13u pairs, PMOS mirrors | 2 x 0.35 mA | unchanged |
| Reference (shared) | four latch loads in series on one bias unit | 0.05 mA | drops as one latch load on four units, close to half the latch tail |

The doubler is also its own subcircuit (predrv_doubler), so that the block
testbench can measure its input capacitance against a plain pair. An error in
the reference level reaches the doubler outputs as common mode only, because
both half pairs see it alike.

## 2. Results

### 2.1 Block testbench

The pre-driver block testbench (commit a2c243b, PRBS7 at 5 Gb/s from two CML
flip-flops, `signoff sim`) gave the figures below. The isolated-bit widths are
the difference from one UI. The reference error is the reference level less the
first flip-flop's output common mode, and the tail level is the lowest drain
voltage of any doubler tail over the run.

| Corner | Errors D, P | Isolated one, D (ps) | Isolated zero, D (ps) | Isolated one, P (ps) | Isolated zero, P (ps) | Reference error (mV) | Tail level (V) | Pre-driver current (mA) |
|---|---|---|---|---|---|---|---|---|
| tt | 0, 0 | -5.4 to +5.1 | -12.6 to 0 | -2.7 to +4.4 | -10.5 to 0 | -1.7 | 0.268 | 8.00 |
| ss_cold | 0, 0 | -13.3 to +5.0 | -15.4 to +3.1 | -5.7 to +3.1 | -9.2 to 0 | -30.6 | 0.148 | 7.04 |
| ss_hot | 0, 0 | -33.7 to +15.7 | -34.9 to +15.2 | -28.2 to +9.4 | -30.9 to +7.1 | -31.1 | 0.195 | 7.02 |
| ff_cold | 0, 0 | +1.0 to +6.3 | -10.4 to 0 | +1.8 to +5.8 | -9.5 to 0 | +3.8 | 0.354 | 8.88 |

The plain input pair that the doubler replaces gave -33.9 to +15.5 ps for an
isolated one and -33.6 to +16.4 ps for an isolated zero at D at ss_hot (commit
2afded0, same testbench). The isolated bits at ss_hot are therefore as wide as
before, still about 5 ps outside the 30 ps aim.

The input capacitance at 2.5 GHz from the same runs is listed below. The plain
pair uses the doubler's devices at the doubler's current a device, so both have
the same transconductance, and both drive the doubler's loads.

| Corner | Doubler (fF) | Plain pair (fF) | cin_ratio | Transconductance of both (mS) | Doubler gain |
|---|---|---|---|---|---|
| tt | 6.17 | 7.66 | 0.805 | 0.886 | 0.98 |
| ss_cold | 6.37 | 7.87 | 0.809 | 0.904 | 1.11 |
| ss_hot | 5.95 | 7.30 | 0.815 | 0.793 | 0.96 |
| ff_cold | 6.48 | 8.10 | 0.801 | 0.972 | 0.99 |

The predrv_cin_ratio row (at most 0.7) is missed at every corner (section 3.3).

### 2.2 Whole driver

The eye5 runs of the whole driver (commit a2c243b, schematic blocks, extracted
output stage, `signoff sim`) are compared below with the same runs of commit
2afded0, which has the plain input pair. eye5 was not run at ss_cold or
ff_cold.

| Corner | Commit | Errors | Height (mV) | Jitter (ps) | CM offset (mV) | Pre-driver (mA) | Total (mA) | Power (mW) |
|---|---|---|---|---|---|---|---|---|
| tt | 2afded0 | 0 | 357.35 | 17.53 | 1.42 | 6.13 | 19.84 | 23.81 |
| tt | a2c243b | 0 | 357.41 | 16.96 | 1.24 | 6.94 | 20.64 | 24.77 |
| ss_hot | 2afded0 | 0 | 307.29 | 19.34 | 11.22 | 5.26 | 17.43 | 19.87 |
| ss_hot | a2c243b | 0 | 305.17 | 21.13 | 12.84 | 5.98 | 18.16 | 20.71 |

The doublers and their reference add 0.80 mA (0.97 mW) at tt, so the power row
(24 mW at tt) is missed by 0.77 mW until the current is found in the rail
buffers' load. At ss_hot the jitter rises by 1.8 ps and the height falls by
2.1 mV, since the doubler adds a stage to the data path.

## 3. Failures

### 3.1 Long doubler gates lost isolated bits

The first cut gave the doubler halves 4u/0.4u gates (ng=4), chosen for a lower
input capacitance ratio (section 3.3), ahead of the old 4u gain-stage pair. The
block testbench at ss_hot (`signoff sim`, uncommitted tree) lost 9 bits at D
and 4 at P.

Cause: the long devices have 0.69 mS of transconductance at 0.1 mA against
0.89 mS at 0.13u, so the doubler's large-signal gain was 0.67 (transconductances at tt). On a 0101 run the
first flip-flop's output reached 0.27 V, the doubler's 0.18 V and the gain
stage's only 0.18 V, and on long runs the gain stage did not steer fully
(0.35 V of its 0.52 V).

Fix: the doubler gates went back to 0.13u, and the gain-stage pair was made 8u.
Each variant was run by rerunning the deck of the failed run with only the
cells changed (ngspice, one thread, five-load reference of section 3.2). The
results at D at ss_hot are listed below.

| Doubler halves | Gain-stage pair | Errors D, P | Isolated one (ps) | Isolated zero (ps) |
|---|---|---|---|---|
| 4u/0.4u | 4u | 9, 4 | | |
| 4u/0.4u | 8u | 0, 0 | -78.8 to +34.6 | -65.8 to +46.0 |
| 4u/0.25u | 8u | 0, 0 | -48.4 to +22.2 | -46.5 to +25.1 |
| 4u/0.13u | 4u | 0, 0 | -46.8 to +17.4 | -40.7 to +24.7 |
| 4u/0.13u | 8u | 0, 0 | -35.7 to +16.3 | -36.4 to +16.4 |

Two more variants of the built chain were rerun the same way from the deck of
a2c243b at ss_hot. With 6u doubler halves the worst isolated bit at D was
-38.1 ps, and with 1.1 kohm doubler loads it was -35.4 ps, against -34.9 ps as
built. Neither was kept, since the chain with the plain input pair narrowed the
isolated bits as much (section 2.1).

### 3.2 Reference below the flip-flop common mode

The reference was first made of five latch loads in series on one bias unit,
the drop of one load at half the latch's ten tail units. The block testbench at
ss_cold and ss_hot (`signoff sim`, the tree of a2c243b with five loads) put it
85 and 86 mV below the first flip-flop's output common mode (0.938 V), and the
doubler's tail drain fell to 0.119 V at ss_cold.

Cause: at the slow corners the latch tail runs near triode and carries less
than ten units (0.37 mA at ss_cold), so the flip-flop's common mode sits only
0.20 V below VDD.

Fix: the reference has four loads. It is now within 31 mV of the flip-flop's
common mode at every corner, and the doubler's tail drain stays at 0.148 V or
more at ss_cold. A DC sweep of the four-unit tail at ss_cold (hand deck, bias unit on 50 uA) gave
150 uA at a 0.14 V drain against 178 uA at 0.3 V, so the half pair whose signal
gate is low loses about 15% of its current at the bottom of the bit. The latch
tails run at 0.13 V at ss_cold.

### 3.3 Input capacitance ratio above 0.7 (open)

cin_ratio reads 0.80 to 0.82 at the four corners against the 0.7 row.

Cause: the operating point of one 4u/0.13u half-pair device at tt (hand AC
deck, gates 0.25 V below VDD, 0.1 mA) gives 1.34 fF of intrinsic gate-source
capacitance, 2.14 fF of gate-source overlap, 2.03 fF of gate-drain overlap and
0.13 fF of gate-bulk capacitance. Only the gate-source part is put in series
with the reference device. Body effect and the tail's drain capacitance keep the
source from following the gate by a full half, and the gate-drain overlap also
sees the output swing at a gain near one, so it counts about twice. With the
outputs held at DC the ratio is 0.75 at tt, and with the loads it is 0.80.

The same hand deck was swept in gate length with 4u halves (ng=4), each output
loaded by 1.3 kohm and 15 fF (about the gain stage's input). The ratios are
listed below.

| Gate length | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0.35u | 0.711 | 0.730 | 0.705 |
| 0.4u | 0.701 | 0.723 | 0.695 |
| 0.5u | 0.687 | 0.716 | 0.679 |

No length meets the row at ss_hot, and long gates lose the isolated bits
(section 3.1). A common-gate device on each signal drain brought the loaded
ratio only to 0.76 at tt in the hand deck, and it was not built. Neutralizing
capacitors from each input to the opposite output cancel the gate-drain current
only when the doubler's gain is well above one, which its output common mode
does not allow. The row stays open.

## 4. Testbench step and CPU time

The testbench now runs `tran` at 2 ps instead of 0.5 ps. The deck of commit
2afded0 at ss_hot gave the same errors at both steps, isolated-bit widths
within 0.03 ps, delays within 0.1 ps and 36 CPU s against 148 s. With the
doubler and the AC run, one corner took 47 to 62 CPU s, with two runs at once
on a shared machine.
