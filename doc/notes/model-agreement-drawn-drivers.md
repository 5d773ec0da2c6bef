# Model Agreement with the Drawn Leg Drivers

## 1. Problem

With legdrv_p and legdrv_n simulated from their extraction, the clean
`make test` run of 92b9053 gave model_agreement +15.25% at ss_hot against a
limit of 10% (+0.27% at tt, +5.80% at ss_cold, -1.34% at ff_cold). The
transistors' far-end eye at ss_hot fell from 294.4 to 267.1 mV and its jitter
rose from 12.6 to 22.9 ps, while the model's eye moved from 316 to 308 mV.

## 2. Cause

eye5 at ss_hot was run from working configurations with one leg driver drawn
at a time and with parts of legdrv_p's extracted wiring left out (a copy of
its extraction given as the cell's `extracted` netlist, with the cell's own
schematic sized to match where devices were scaled). Every run used the cells
of 92b9053, with Magic's extraction unmerged. The results are below.

| Case | Eye (mV) | Jitter (ps) | Common mode in traffic (mV) |
|---|---|---|---|
| Both drivers as schematics | 294.4 | 12.6 | +8.1 |
| legdrv_n drawn alone | 291.3 | 14.5 | -0.7 |
| legdrv_p drawn alone | 272.6 | 20.4 | -15.8 |
| Both drawn | 267.1 | 22.9 | -24.2 |
| Both drawn, legdrv_p wiring at 55% | 280.2 | 17.7 | -25.7 |
| Both drawn, no wiring on legdrv_p's A, AB, S and SB | 284.2 | 15.4 | -31.5 |
| Both drawn, no wiring on legdrv_p's decoded nets | 278.3 | 19.2 | -21.2 |
| Both drawn, no wiring on legdrv_p's G | 272.1 | 21.6 | -17.6 |
| Both drawn, no A-S and AB-S coupling in legdrv_p | 276.7 | 19.0 | -27.9 |

The loss comes from legdrv_p's wiring, most of it on its inputs and decoded
nets, and not from one coupling. The output-pin crossings of the two eye5 runs
show how: against the schematic drivers, a transition that ends a run of two
or more bits moved 14 ps later, one after an isolated bit that follows a run
5 ps later, and one in 0101 data 8 to 10 ps later. The pattern-dependent part
of the crossing time therefore grew by about 9 ps, which the model did not
have: every transition crossed at one latency.

## 3. Attempts

The three attempts are listed below. Each figure is model_agreement at ss_hot
from `signoff sim` of the model bench.

| Attempt | Change | model_agreement, ss_hot | Kept |
|---|---|---|---|
| 1 | Model: a transition that ends a run crosses later by RUN_SHIFT_HIGH or RUN_SHIFT_LOW, measured on the drive runs against plain transitions (6.4 ps at ss_hot, -11.2 ps at tt) | +10.10% (tt +1.14%) | yes |
| 2 | legdrv_p's decode gates 1.3 times their size, for their drawn wiring, with attempt 1 | +13.65% | no |
| 3 | Pre-driver's last two rail-buffer stages 1.25 times their size, with the drawn drivers | not run: eye 283.0 mV and jitter 16.0 ps, but a common mode in traffic of -52.3 mV against 40 mV | no |

Attempt 2 put the P full-on edge back ahead of the N one and moved the common
mode in traffic at ss_hot from -24.2 to -8.3 mV (at tt only from -33.0 to
-31.4 mV), but the transistors' eye rose only to 270.4 mV and the run-end shift
measured on the levels pattern fell to 4.5 ps, so the model's eye rose to
306.5 mV. Attempt 3 moved the common mode down as much as it opened the eye.

## 4. What is left

The model takes its shift from the levels pattern, whose runs are all eight
bits long, and applies it to every run of two or more. At the far end at
ss_hot the transistors put transitions after a run 10.3 ps after those in
0101 data and transitions after an isolated bit that follows a run 8.1 ps
before them, where the model gives 14.0 and 4.5 ps. The model's jitter is
20.1 ps against the transistors' 22.9 ps, and its eye 294 mV against 267 mV.
A characterising pattern with runs of two to seven bits, and a shift for the
transition after an isolated bit, would be the next step. model_agreement at
ss_hot stays in signoff/pending with these three attempts.

## 5. With the fast common-mode path

The CI run of 521ed51, with the fast common-mode path in cmota and the
half-trim N source (doc/notes/output-common-mode-first-period.md), gave
model_agreement -1.14, +5.61, +12.47 and -3.27 % at tt, ss_cold, ss_hot and
ff_cold. The transistors' eye at ss_hot stayed at 267.9 mV, and the model's
rose from 294.8 to 301.3 mV. The model's block runs at ss_hot had held a
common mode still settling from the held state (VCM 529 mV, against 565 mV
now), and their release after a run fitted at the search's 420 ps bound with
384 fC of edge charge; both halves now fit a release of 19 ps and 20 fC. The
three attempts above stand, and the row stays pending at +12.47 %.
