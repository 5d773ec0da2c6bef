# Common mode over the first PRBS7 period

cm_offset_traffic is the mean common mode less VDD/2 over the first PRBS7
period and its 4-bit tail, which eye5 sends after a held zero and a 16-bit 0101
preamble. With
the design of commit 2224011 (five drawn cells extracted), `signoff sim` of
eye5 gave the figures in the following table. The held and preamble columns
are the means of the output-pin common mode over 0.2 to 1.2 ns and 2.6 to
4.4 ns, read from the same waveforms.

| Case | Held zero (mV) | Preamble (mV) | First PRBS7 period (mV) |
|---|---|---|---|
| tt | -6.0 | -31.1 | -33.7 |
| ff, 1.26 V, 85 C (ff_hot_high) | -15.3 | -37.8 | -52.9 |
| ff_hot_high, ten fixed-seed mismatch samples | -20.1 to -4.0 | -83.3 to +1.0 | -110.8 to -10.3 |

The spread under mismatch was the larger part, and the held-state check
(cm_offset_mismatch) does not see it.

## 1. Cause

The common-mode node settles in a few nanoseconds, while the loop (crossover
4.4 to 5.8 MHz at tt in the loops bench) integrates over 50 to 100 ns. During
a held zero the loop sets VTRIM for the repeat state, in which the current
sources are set by the limit levels and the common mode has a high impedance.
When the data start, the transition bits run the sources saturated, and the
common mode moves to wherever their currents balance through their output
resistance at that VTRIM. Two things moved it.

- The data edges pull it down by about 25 mV at every corner, as the preamble
  column shows for the nominal cases. The held transition needs a VTRIM within
  3 mV of the held repeat at tt, so the held balance is not the cause.
- Under mismatch each half holds its own ratio of steady to transition current,
  set by its emref servo. In the cm bench at tt (ten samples, high range), the
  VTRIM of the held transition less that of the held repeat ranged from -30.0
  to +21.4 mV, with a sigma of 14.8 mV, against -2.7 mV at zero mismatch. Runs
  of the same bench at tt with mismatch left in one group of blocks at a time
  (schematic, mm_ok=0 on every other device, ten samples each) gave sigmas of
  11.8 mV (emref), 6.6 mV (outstage), 6.1 mV (leg drivers) and 0.6 mV (all
  other blocks). A trim quarter of 7.5 mS then leaves up to 200 uA unbalanced
  in the transition state, about 60 mV at the stage's 280 ohm.

## 2. Attempts

Each change was first run as the eye5 deck that `signoff sim` had written, with
the change made in its extracted netlist. The following table gives the first
period's mean.

| Change | tt (mV) | ff_hot_high (mV) | ff_hot_high, sample 1 (mV) |
|---|---|---|---|
| None | -33.7 | -52.9 | -110.8 |
| 3 pF cap_cmim from CT to VTRIM | -17.2 | -31.6 | -50.1 |
| 9.6 pF from CT to VTRIM | not run | not run | -44.2 |
| Trim half of the N source (MN, MNT, MNH at 20, 10 and 10 fingers), 3 pF | -15.6 | -28.5 | -42.1 |
| Trim half, 9.6 pF | -12.5 | -24.3 | -35.7 |
| Trim half, 9.6 pF, OTA degeneration 20 kohm | not run | -23.0 | not run |
| Trim half, 9.6 pF, OTA mirror at 4 um | not run | -19.5 | not run |

The capacitor takes a CT step onto VTRIM at once, divided against the 3 pF
compensation capacitor, so the loop acts in proportion within nanoseconds and
the OTA keeps the DC. Its gain is the trim's transconductance times the stage's
common-mode resistance, about 1.5 with the trim quarter, and the trim half
doubles it. The longer mirror doubles the OTA's output resistance, which
halves its systematic offset where VTRIM lies far below the mirror's diode
voltage (ff at 1.26 V). Ten mismatch samples of the trim half with 9.6 pF
gave -35.7 to -5.7 mV at ff_hot_high and -25.1 to +4.7 mV at tt, where each
sample's held offset and the residual data shift now add.

## 3. Fix

cmota carries 9.6 pF from CT to VTRIM in two plates, each under the largest
MIM device that the rules allow, and a 16/4 um mirror. The output stage's N
source is half trim (MNT and MNH 50 um each, MN 100 um), and emref's copies
follow (MN/10 10 um, MNT/10 one 5 um finger in the MN row, MNH/10 two 2.5 um
fingers). The layout scripts of the three cells draw these, and DRC and LVS
pass.

`make traffic` on the tree of commit 521ed51 gave -10.7 mV at tt, -15.8 mV at
ff, 1.14 V, 85 C and -21.2 mV at ff, 1.26 V, 85 C, and -23.5 to +5.8 mV (tt)
and -32.3 to -8.2 mV (ff, 1.26 V, 85 C) over ten fixed-seed mismatch samples
each. The CI run of 521ed51 gave -3.7 to -11.9 mV at the four corners.

The loop now crosses over at 42 to 430 MHz in the held states, with 81 to 106
degrees of margin in the loops bench (schematic, tt and ff_cold), and
cm_loop_pm read 81.5 to 95.5 degrees in the CI run of 521ed51 (extracted). The held
transition and repeat states sit within 7.2 mV of one VTRIM (cm bench at the
four corners), and the VTRIM of the low range lies within 10 mV of the high
range's, because the trim half carries half of the low range's current at
about the high range's gate voltage.

Two benches needed changes of their own with this design. One ss_cold
mismatch sample of cm found no starting point for its loading transient, which
now runs with 10 Gohm from every node to ground in place of 1 Tohm
(doc/notes/bench-held-states.md). Under the planted emref fault at ff_cold the
release after a run was as slow as a bit, the edge charge could not be told
from the transition level, and the model's block run gave a negative
transition current, so the fault was not caught. The characterisation now
leaves the edge charge in the level when its two weights differ by less than
a tenth, which changes no parameter of the design at its four corners.
