# Costel Long Sweeps

These runs are too long for CI and are recorded here by their make targets (`make
sweeps`, or one of sweep-mismatch, sweep-ramp, sweep-range and sweep-held). Each
target runs one bench of signoff/sweeps.toml through `signoff sim` and rewrites its
own section below. The figures are not judged by signoff. Where a figure has a limit
in the specification, the limit is shown beside it. Every run is on the schematic
blocks with the extracted output stage.

## 1. Levels over mismatch

The levels bench is run over fixed-seed mismatch samples (signoff's seeds, with the
kit's mismatch models), so that the spread of the swing and the de-emphasis in each
range can be set against the specification's window. A sample whose run or
measurement fails gives no figure and is listed below the table.

The table below gives the spread over 30 samples at tt (run on 2026-12-23 00:39 at
commit a7cdac7, schematic blocks, extracted output stage).

| Figure | Limit | Mean | Sigma | Least | Greatest | Samples |
|---|---|---|---|---|---|---|
| Swing, high range (mVppd) | 510 to 690 | 559 | 9.17 | 535 | 574 | 30 |
| Swing, low range (mVppd) | 255 to 345 | 324 | 9.82 | 277 | 335 | 30 |
| De-emphasis, high range (dB) | 2.5 to 4.5 | 3.61 | 0.11 | 3.36 | 3.79 | 30 |
| De-emphasis, low range (dB) | 2.5 to 4.5 | 3.56 | 0.14 | 3.28 | 3.87 | 30 |

## 2. Slow supply ramp

The start-up bench is repeated with a 100 ns supply ramp in place of 10 ns. The
clock gives three edges once VDD is up (105, 106 and 107 ns) and the data is held at
one. The settling time runs from the supply at 90% to VTRIM, VLPF and VLNF within 1%
of their final values and CT within 40 mV of VDD/2.

The table below gives the settling time at tt (run on 2026-12-23 00:39 at commit
a7cdac7, schematic blocks, extracted output stage).

| Figure | Limit | tt |
|---|---|---|
| Settling, high range (ns) | at most 1000 | 333 |
| Settling, low range (ns) | at most 1000 | 602 |
| Settling, worse range (ns) | at most 1000 | 602 |

## 3. RANGE change in traffic

PRBS7 at 5 Gb/s drives the reference load (pads, package and 100 ohm, no channel).
RANGE falls 2 PRBS7 periods after a 16-bit preamble and rises again 20 periods
later, each edge 100 ps long, and the run ends 20 periods after that. Bit errors are
counted on the mean differential level over the middle 40% of each bit. Each bit
after a step is compared with the like bit (same last eight bits) of the last period
before the next step. The swing has settled once every such bit lies within 2% of
its settled level, and the common mode once within 5 mV.

Because RANGE is a static pin, two recovery times are given for each edge. The data
are valid from the end of the last wrong bit after the edge (zero if none). The
common mode is back within 40 mV of VDD/2 from the last time that its 1 ns running
mean (centred, (v(lp) + v(ln))/2 at the load, every 50 ps) leaves that window before
the next edge or the end of the run.

Every time after an edge is trusted only where it ends in the first half of the
window, because a slower drift would also have moved the reference period. The
simulation step is limited to 5 ps (1 ps in levels), which moved the levels figures
by less than 0.2%.

The table below gives the figures at tt (run on 2026-12-23 16:35 at commit a644518,
schematic blocks, extracted output stage). Before the step means the last PRBS7
period before RANGE falls.

| Figure | Limit | tt |
|---|---|---|
| Bit errors |  | 13 |
| Bit errors before RANGE falls |  | 0 |
| Bit errors while RANGE is low |  | 0 |
| Bit errors after RANGE rises |  | 13 |
| Bits judged |  | 5335 |
| Swing before the step, high range (mVppd) | 510 to 690 | 570 |
| De-emphasis before the step, high range (dB) | 2.5 to 4.5 | 2.65 |
| Common mode less VDD/2 before the step (mV) | -40 to 40 | -5.85 |
| Data valid after RANGE falls (ns) |  | 0 |
| Common mode within 40 mV of VDD/2 after RANGE falls (ns) |  | 134 |
| Swing settling after RANGE falls (ns) |  | 160 |
| Common-mode settling after RANGE falls (ns) |  | 204 |
| Settled in the first half of the window after the fall (1 yes, 0 no) |  | 1 |
| Largest level departure after RANGE falls (%) |  | 96.3 |
| Largest common-mode departure after RANGE falls (mV) |  | 224 |
| Settled swing, low range (mVppd) | 255 to 345 | 299 |
| Settled de-emphasis, low range (dB) | 2.5 to 4.5 | 2.95 |
| Settled common mode less VDD/2, low range (mV) | -40 to 40 | -7.10 |
| Data valid after RANGE rises (ns) |  | 19.9 |
| Common mode within 40 mV of VDD/2 after RANGE rises (ns) |  | 103 |
| Swing settling after RANGE rises (ns) |  | 91.3 |
| Common-mode settling after RANGE rises (ns) |  | 133 |
| Settled in the first half of the window after the rise (1 yes, 0 no) |  | 1 |
| Largest level departure after RANGE rises (%) |  | -119 |
| Largest common-mode departure after RANGE rises (mV) |  | 403 |
| Settled swing, high range again (mVppd) | 510 to 690 | 569 |
| Settled de-emphasis, high range again (dB) | 2.5 to 4.5 | 2.67 |
| Settled common mode less VDD/2, high range again (mV) | -40 to 40 | -9.49 |

The transition swing here is over all transitions of a PRBS7 period, so it is not
the worse of 0101 data and run ends that the levels bench gives.

## 4. Held data, then traffic

DIN is held at one for 5000 bits (1 us) with the 5 GHz clock running, then PRBS7
follows for 12 periods into the reference load, high range. The first 8 transition
bits after the hold are set against the like bits of the last period. Settling is
judged as in the RANGE change, from the start of the first bit that differs from the
held one.

The table below gives the figures at tt (run on 2026-12-23 00:15 at commit a7cdac7,
schematic blocks, extracted output stage).

| Figure | Limit | tt |
|---|---|---|
| Bit errors |  | 0 |
| Bits judged |  | 1518 |
| Differential level at the end of the hold (mV) |  | 192 |
| Common mode less VDD/2 at the end of the hold (mV) | -40 to 40 | -5.86 |
| Swing of the first transitions (mVppd) | 510 to 690 | 584 |
| Swing of the like bits, settled (mVppd) | 510 to 690 | 577 |
| First over settled, less one (%) |  | 1.27 |
| Swing settling (ns) |  | 0 |
| Common-mode settling (ns) |  | 26.2 |
| Settled in the first half of the window (1 yes, 0 no) |  | 1 |
| Largest level departure (%) |  | 1.82 |
| Largest common-mode departure (mV) |  | 16.4 |
