# Costel Corner Crossings

The specification's corners (tt, ss_cold, ss_hot, ff_cold) leave out some
combinations that its supply (1.14 to 1.26 V), temperature (-40 to 85 C) and process
ranges allow. The shortest benches that exercise each block with a figure (levels,
cm, startup) are run once at each crossing below, outside CI. The figures are judged
against the specification's limits. This page is written by `make crossings`, which
runs `signoff sim` on signoff/crossings.toml.

## 1. Crossings

The crossings are the following corners. Passives are the res, cap and hbt corner
libraries (typ where none is named).

| Crossing | MOS | VDD (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ss_cold_high | ss | 1.26 | -40 | wcs |
| ff_hot_low | ff | 1.14 | 85 | bcs |
| ff_hot_high | ff | 1.26 | 85 | bcs |
| ss_cold_bcs | ss | 1.14 | -40 | bcs |
| ff_cold_wcs | ff | 1.26 | -40 | wcs |
| sf | sf | 1.20 | 27 | typ |
| fs | fs | 1.20 | 27 | typ |

## 2. Results

The table below gives each figure at each crossing (run on 2026-12-23 00:39 at
commit a7cdac7, schematic blocks and the extracted output stage). A figure outside
the specification's limit is marked miss, and a run that crashed or whose
measurement failed is marked failed.

| Row | Limit | ss_cold_high | ff_hot_low | ff_hot_high | ss_cold_bcs | ff_cold_wcs | sf | fs |
|---|---|---|---|---|---|---|---|---|
| swing_high (mVppd) | 510 to 690 | 627 | 539 | 560 | 517 | 686 | 567 | 540 |
| swing_low (mVppd) | 255 to 345 | 340 | 278 | 319 | 287 | 346 miss | 331 | 281 |
| deemphasis_high (dB) | 2.5 to 4.5 | 3.60 | 3.66 | 3.76 | 3.51 | 3.71 | 3.61 | 3.43 |
| deemphasis_low (dB) | 2.5 to 4.5 | 3.54 | 3.58 | 3.59 | 3.57 | 3.59 | 3.31 | 3.39 |
| cm_offset (mV) | -40 to 40 | -3.69 | failed | failed | failed | failed | -6.55 | -11.2 |
| startup (ns) | at most 1000 | 634 | 676 | 699 | 576 | 562 | 617 | 657 |

## 3. Misses and failed runs

The following figures miss the specification's limit.

- swing_low at ff_cold_wcs: 346 mVppd against 255 to 345

The following runs failed and gave no figure. Their logs are under the folder named.

- cm at ff_hot_low: costel cm: error: transition_high: Dp is +396 mV, not beyond
  -320 mV as the transition state needs (latch not held?)
  (build/signoff/crossings/cm.ff_hot_low)
- cm at ff_hot_high: costel cm: error: transition_high: Dp is -306 mV, not beyond
  -320 mV as the transition state needs (latch not held?)
  (build/signoff/crossings/cm.ff_hot_high)
- cm at ss_cold_bcs: costel cm: error: transition_high: Dp is -308 mV, not beyond
  -320 mV as the transition state needs (latch not held?)
  (build/signoff/crossings/cm.ss_cold_bcs)
- cm at ff_cold_wcs: costel cm: error: transition_low: Dp is +523 mV, not beyond
  -320 mV as the transition state needs (latch not held?)
  (build/signoff/crossings/cm.ff_cold_wcs)
