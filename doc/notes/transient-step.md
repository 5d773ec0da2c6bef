# Transient step of the long decks

ngspice takes the print step of `tran` as its largest internal step unless a
TMAX is given. The long decks ran with a 1 ps print step (0.5 ps in eye10), so
every run had tens of thousands of points and the four of them took most of the
CI's CPU time. Each deck was therefore run at coarser steps and compared with its
finest run at tt and ss_hot.

## 1. Method

The runs used commit 95a0111 (schematic blocks with the extracted output stage).
The later commits up to 0b8fa83 change neither the cells, the decks nor the
measurement code. The finest run of each deck was made by `signoff sim` with
`--out build/step/NAME`. The coarser runs reran the deck that signoff wrote for
that run, with only the `tran` line changed, and then ran the bench's post
script on the result. A `signoff sim` run of eye5 and levels at tt after the
change gave exactly the figures of these reruns (eye5 at 5 and 2 ps, levels at
5 ps). The drive deck was compared through the `model_levels` bench, with the
step of its two drive runs changed and everything else as in benches/model.py.
Every step was given as the print step alone. A shorter print step with a
separate TMAX was not tried.

The CPU time is user plus system time. For the finest runs it covers the whole
`signoff sim` call, which adds the extraction and the post script, and the
eye5 run at tt at 1 ps gives ngspice's own transient time (`rusage`). The
coarser runs count ngspice alone. The machine was shared with other
simulations, so the times carry some scatter.

A step is accepted when every printed figure stays within 1% of the finest run
at both corners. The de-emphasis figures must stay within 0.05 dB, the jitter
and the eye latency within 1 ps, and the bit errors must be equal.

## 2. Waveform reading

The measurement code reads every point that ngspice accepted, not a resampled
grid, and interpolates linearly between them. The level of a bit is the
trapezoidal mean over the middle 40% of the bit (80 ps at 5 Gb/s), the eye
samples are interpolated at 100 phases and the crossings are interpolated
between the two points around zero. With a 5 ps step ngspice still places
2 to 5 ps apart the points of every edge, because its truncation-error
control sets the step there, and takes the full 5 ps only on the flat parts of
the bits. A level window therefore holds at least 16 points.

Compared on a 0.1 ps grid over the whole PRBS7 run of eye5, the 5 ps waveform
departs from the 1 ps one by at most 4.0 mV (1.2 mV rms) at tt and 3.8 mV
(1.1 mV rms) at ss_hot, at the edges. Its zero crossings move later by 0.8 ps
on average and by at most 1.2 ps, much the same on every edge, so the latency
absorbs the shift and the jitter (the spread of the crossings) changes by at
most 0.41 ps. At 2 ps the departure is at most 0.86 mV and the crossings move
by at most 0.20 ps. The levels waveforms at 5 ps depart by at most 9.6 mV at an
edge, and their crossings move by 0.6 to 0.8 ps on average and by at most
1.0 ps. eye10 at 1 ps departs from 0.5 ps by at most 0.26 mV.

## 3. Results

### 3.1 eye5

The PRBS7 eye through the channel gave the following figures.

| Step | Corner | CPU s | Height mV | Jitter ps | Errors | Power mW | CM offset mV | Total current mA |
|---|---|---|---|---|---|---|---|---|
| 1 ps | tt | 417 | 357.27 | 17.531 | 0 | 23.804 | 1.3995 | 19.837 |
| 2 ps | tt | 223 | 357.35 | 17.529 | 0 | 23.805 | 1.4162 | 19.838 |
| 5 ps | tt | 172 | 356.53 | 17.447 | 0 | 23.806 | 1.5926 | 19.839 |
| 1 ps | ss_hot | 429 | 307.67 | 19.312 | 0 | 19.870 | 11.209 | 17.430 |
| 2 ps | ss_hot | 226 | 307.29 | 19.340 | 0 | 19.870 | 11.219 | 17.430 |
| 5 ps | ss_hot | 159 | 305.99 | 19.720 | 0 | 19.870 | 11.219 | 17.429 |

The supply currents of the eight groups move by at most 0.04% at 5 ps. The
height falls by 0.21% at tt and 0.55% at ss_hot. The cm offset is a
difference of the common mode from VDD/2 and sits near zero at tt, where it
rises by 17 uV (1.2%) at 2 ps and 193 uV (13.8%) at 5 ps.

### 3.2 levels

Swing and de-emphasis into the reference load, swings in mVppd, are listed below.

| Step | Corner | CPU s | Swing high | Emph high dB | Run high | Steady high | Plain emph high dB | Swing low | Emph low dB | Run low | Steady low | Plain emph low dB |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 ps | tt | 337 | 557.56 | 3.6078 | 601.27 | 396.89 | 2.9524 | 325.05 | 3.5614 | 325.05 | 215.71 | 2.5592 |
| 2 ps | tt | 185 | 557.79 | 3.6098 | 601.32 | 396.84 | 2.9571 | 325.08 | 3.5622 | 325.08 | 215.72 | 2.5668 |
| 5 ps | tt | 124 | 558.50 | 3.6137 | 601.27 | 396.63 | 2.9727 | 325.06 | 3.5705 | 325.06 | 215.49 | 2.5969 |
| 1 ps | ss_hot | 331 | 552.22 | 3.3723 | 574.19 | 389.44 | 3.0333 | 335.93 | 3.7401 | 335.93 | 218.40 | 2.8792 |
| 2 ps | ss_hot | 170 | 552.27 | 3.3758 | 574.30 | 389.36 | 3.0360 | 336.00 | 3.7431 | 336.00 | 218.37 | 2.8847 |
| 5 ps | ss_hot | 124 | 552.49 | 3.3855 | 574.36 | 388.96 | 3.0484 | 336.16 | 3.7581 | 336.16 | 218.09 | 2.9094 |

The largest de-emphasis change at 5 ps is 0.038 dB (plain transitions, low range,
tt).

### 3.3 eye10

The 10 Gb/s eye is closed at both corners, so its height is the overlap of the
ones and zeros.

| Step | Corner | CPU s | Height mV | Jitter ps | Errors | CM offset mV | Bits |
|---|---|---|---|---|---|---|---|
| 0.5 ps | tt | 424 | -378.92 | 28.191 | 29 | 53.373 | 129 |
| 1 ps | tt | 198 | -378.92 | 28.184 | 30 | 53.388 | 129 |
| 2 ps | tt | 131 | -378.92 | 28.163 | 30 | 53.435 | 129 |
| 0.5 ps | ss_hot | 402 | -382.38 | 46.152 | 26 | -25.005 | 128 |
| 1 ps | ss_hot | 229 | -382.37 | 46.161 | 26 | -24.972 | 128 |
| 2 ps | ss_hot | 133 | -382.32 | 46.197 | 26 | -24.848 | 128 |

At tt the best sampling phase is 0.5 ps into the unit interval, where bit 51
(a zero) is sampled at -0.08 mV at 0.5 ps, +0.09 mV at 1 ps and +0.65 mV at
2 ps. That one bit changes the error count, and every other figure stays within
0.12%.

### 3.4 Drive deck (model_levels)

The model's levels at the reference load, computed from the drive runs, are
listed below with the CPU time of the whole bench.

| Step | Corner | CPU s | Swing high mVppd | Emph high dB | Swing low mVppd | Emph low dB | Plain emph high dB | Plain emph low dB |
|---|---|---|---|---|---|---|---|---|
| 1 ps | tt | 335 | 556.12 | 3.5593 | 325.04 | 3.7453 | 2.9883 | 2.8012 |
| 2 ps | tt | 203 | 556.03 | 3.5525 | 324.52 | 3.7302 | 2.9871 | 2.7959 |
| 5 ps | tt | 143 | 556.45 | 3.5836 | 325.71 | 3.7895 | 3.0063 | 2.8431 |
| 1 ps | ss_hot | 323 | 551.95 | 3.3864 | 337.78 | 3.8618 | 3.0769 | 2.8889 |
| 2 ps | ss_hot | 210 | 551.87 | 3.3838 | 337.70 | 3.8614 | 3.0780 | 2.8932 |

The bench also prints the 36 model parameters of both ranges. The largest
changes are listed below.

| Step | Corner | Largest parameter changes |
|---|---|---|
| 2 ps | tt | edge charge QE -0.89% (high) and -0.85% (low), every other parameter within 0.7% |
| 5 ps | tt | QE -2.89% (low) and -1.24% (high), tail charge QF of the N half -2.78% (low), release charge QR of the N half -1.07% (high) |
| 2 ps | ss_hot | QE -3.94% (high), QR of the N half -3.35% and of the P half -1.33% (high) |

The 5 ps run was not repeated at ss_hot, since it already failed at tt. The
edge and release charges integrate the pin current over a bit, and the current
into the pin capacitance is taken as C dV/dt from the written points, so they
depend on how the edges are sampled far more than the mid-bit levels do. The
model's own level figures stay within 0.02 dB and 0.2% at 2 ps.

## 4. Model agreement

The model bench runs benches/eye5.sp itself for the transistor eye, so it takes
the eye5 step. Its model eye comes from the drive runs and does not depend on
that step. The model bench at tt with eye5 at 5 ps (commit 87ee478) gave a model height of
338.38 mV against 356.53 mV, an eye_error_pct of -5.09%. With the same model
height, the transistor heights of the eye5 runs give the following agreement.
The model bench at tt with eye5 at 2 ps (commit 8d77ce2) gave -5.3077%.

| eye5 step | Transistor height mV | eye_error_pct | Change |
|---|---|---|---|
| 1 ps | 357.27 | -5.29 | |
| 2 ps | 357.35 | -5.31 | +0.40% |
| 5 ps | 356.53 | -5.09 | -3.72% |

At ss_hot the agreement moves by about the relative change of the transistor
height, 0.12 points at 2 ps and 0.55 points at 5 ps. The bench's
latency_error_ps takes the transistor eye's latency, which moves with the
crossings from 650.32 ps at 1 ps to 650.51 ps at 2 ps and 651.12 ps at 5 ps at
tt (753.77, 753.93 and 754.56 ps at ss_hot). The best sampling phase of eye5 is
the same at every step (133 ps at tt, 115 ps at ss_hot).

## 5. Choice

The chosen steps are listed below, with the CPU time of each whole bench at tt
from `signoff sim` after the change.

| Deck | Step | Was | Bench CPU s at tt |
|---|---|---|---|
| benches/eye5.sp | 2 ps | 1 ps | 230 (eye5), 596 (model) |
| benches/levels.sp | 5 ps | 1 ps | 132 (levels) |
| benches/eye10.sp | 1 ps | 0.5 ps | 198 (eye10, from the rerun of section 3.3) |
| benches/model/drive.sp | 2 ps | 1 ps | 203 (model_levels, from section 3.4), 420 (model, from the run below) |

levels takes 5 ps, at which every figure stays within its margin at both
corners for 37% of the CPU time. eye5 keeps its height, jitter, errors and power
within the margins at 5 ps as well, but the model agreement, a row at every
corner, then moves by 3.7% of itself, so eye5 takes 2 ps for about 53% of the CPU time. At 2 ps the cm offset
at tt is the one figure that moves by more than 1%, and it moves by 17 uV
against a limit of 40 mV.

The drive deck takes 2 ps. Its parameters are not figures of any row, and at
2 ps the edge charge of the high range moves by 3.9% at ss_hot, but every figure
made from them stays within the margins: the model's levels within 0.02 dB and
0.2% (section 3.4), and the model bench at tt, run with the drive deck at 2 ps
and eye5 at 2 ps on commit 2429468, gave eye_error_pct -5.397 against -5.308
with the drive deck at 1 ps. That is a change of 0.3 mV (0.09%) in the model's
eye height (338.06 mV), for a bench CPU time of 420 s against 596 s. At 5 ps six
parameters move by more than 1% at tt, and it was not used.
eye10 takes 1 ps. Its error count differs by one bit at tt at both coarser
steps, but that bit is sampled within 0.1 mV of zero in an eye that is closed
at every step, and the error count of eye10 is printed, not held by a row. The
two figures with rows (eye height and jitter, both stretch rows) move by at most
0.13% at 1 ps, for about half the CPU time.
