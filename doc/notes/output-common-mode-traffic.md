# Output common mode moves with the data

The common-mode loop holds only the long-term mean of CT, and the common-mode
node settles in a few nanoseconds. One VTRIM can therefore hold every data state
only if the two halves keep the same ratio of steady to transition current.
eye5 prints cm_ac_mvpp, the peak-to-peak of the 1 ns running mean of
(v(outp) + v(outn))/2 at the driver's output pins. The windows are stepped by
1 ps and lie wholly inside the bits that the eye judges (after the 16-bit
preamble), found at the pins with their own latency. The aim is 40 mV at every
corner.

Every figure below is from the schematic blocks with the extracted output
stage, at zero mismatch.

## 1. First reading

The following table gives eye5 at commit 39bba22 (the design of 2afded0 with the
new figure). The low and high ends are the extremes of the running mean less
VDD/2.

| Corner | cm_ac_mvpp (mV) | Low end (mV) | High end (mV) |
|---|---|---|---|
| tt | 46.3 | -32.1 | +14.2 |
| ss_cold | 87.4 | -42.4 | +45.0 |
| ss_hot | 77.4 | -44.1 | +33.3 |
| ff_cold | 27.8 | -26.2 | +1.6 |

The held states did not share one VTRIM. The cm bench gave the VTRIM of a held
transition 8 to 21 mV below that of a held repeated bit in the high range. The
emref bench at tt read the NMOS replica at 0.592 of its stage source against
0.632 for the PMOS replica. The N copy carries 5% less than a tenth of the
stage (copy_n 10.50 against copy_p 9.88), mostly because MNT/10 is drawn on
narrower fingers than MNT.

## 2. NMOS target at 8:13

The NMOS copy and replica now return through 8 and 13 units of 52 ohm (rppd,
w = 16 um, l = 2.9 um), in place of 3 and 5 units of 139 ohm. The copy chain
keeps its resistance, so the N servo's input levels stay where they were. The
PMOS half keeps 3:5. The following table gives the VTRIM of the held transition
less that of the held repeated bit from the cm bench, before (2afded0) and
after (98db80f).

| Corner | High range before (mV) | High range after (mV) | Low range before (mV) | Low range after (mV) |
|---|---|---|---|---|
| tt | -16.0 | -2.9 | -11.1 | +2.4 |
| ss_cold | -13.9 | -2.6 | -0.5 | +10.7 |
| ss_hot | -20.9 | -6.1 | -10.4 | +3.0 |
| ff_cold | -8.0 | +4.2 | -6.9 | +6.3 |

The cm bench at tt and ss_cold with a 3.2:5 target put the null near 0.62 in
the high range and at 0.60 to 0.61 in the low range, and 8:13 (0.615) lies
between them. The levels bench at 98db80f gave 3.29 to 3.80 dB of de-emphasis
in the high range and 3.41 to 3.68 dB in the low range over the four corners,
with transition swings of 547.9 to 559.6 mVppd and 319.2 to 333.3 mVppd. The emref bench gave steady_ratio_p of 0.619 to 0.639, unchanged,
and eye5 read emref's supply current at 2.00 mA at tt.

## 3. Traffic still lifts the common mode

With the held states matched, eye5 at 98db80f gave the figures in the following
table. The running mean still rises by 30 to 80 mV from the preamble into
PRBS7, so the aim is missed at tt, ss_cold and ss_hot.

| Corner | cm_ac_mvpp (mV) | Low end (mV) | High end (mV) | cm_offset_mv (mV) |
|---|---|---|---|---|
| tt | 42.3 | -9.4 | +32.8 | 20.3 |
| ss_cold | 82.8 | -21.9 | +60.9 | 38.2 |
| ss_hot | 73.0 | -24.8 | +48.2 | 27.7 |
| ff_cold | 27.2 | -4.5 | +22.7 | 11.3 |

Cause: the lift comes from the limit edges, not from the held balance. The eye5
deck of 98db80f at ss_cold was rerun by hand with two other patterns after the
same preamble, and with VLPF, VLNF and VTRIM saved. The 1 ns mean of the output
common mode reached the values in the following table.

| Pattern after the preamble | Common mode less VDD/2 (mV) |
|---|---|
| 0101 (the preamble itself) | -21 |
| 00001111 repeated | +68 |
| 0011 repeated | +115 |
| PRBS7 | +30 to +61 |

The lift grows with the rate of run ends and first repeated bits, which are the
limit edges of the leg drivers. Two causes are known there. The PMOS leg gate
was recorded at about 200 ps to reach VLP against 140 ps for the NMOS gate, so
the P side stays above its steady current for longer in a first repeated bit.
An N leg that leaves early on a run end also lifts the common mode. VLPF and
VLNF moved by less than 3 mV in these runs and by less than 8 mV in the
preamble, so the lines are not the cause. A sweep of the N target at ss_cold
(3:5, 8:13, 3.2:5 and 3.33:5, the last two as uncommitted copies of 39bba22)
moved both ends of the running mean
together and left cm_ac_mvpp at 87, 83, 78 and 75 mV, while the mean far-end
common mode rose to 61 and 85 mV. A static target cannot remove a lift that
depends on the pattern.

The earlier mismatch of the halves offset part of this lift. Matching them
raises the mean far-end common mode over PRBS7 (cm_offset_traffic) at ss_cold
from 21.6 to 38.2 mV, against a limit of 40 mV.

Fix: none in emref. The limit edges of the leg drivers must deliver equal
charge on the P and N sides, or settle within a fraction of a bit, before the
running mean can stay within 40 mV.
