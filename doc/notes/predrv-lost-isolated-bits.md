# Pre-driver loses isolated ones after a run of zeros

With a 4u converter pair and a 1u/3u first inverter, the data chain of the
pre-driver dropped every isolated one that followed two or more zeros (8 errors
at D over the PRBS7 run, schematic, tt), while the previous-bit chain passed.

Cause: the first flip-flop's output reaches only about 0.28 V of its 0.4 V swing
on such a bit (0.23 V at ss_cold). The fT-doubler passed a smaller swing still,
the converter pair did not steer fully, and its output peaked near 0.94 V for a
few tens of picoseconds. The pulse was then lost in the inverter chain.

Fix: the converter pair was widened to 6u (ng=3) so that it steers on the weak
bit, the converter tail was raised to 0.3 mA, the fT-doubler loads were raised
to 1.3 kohm for a gain above one, and the first inverter was made 2u/4u. D and
P show no errors at tt and ff_cold.

## Slow corners

The fix above left 8 lost bits at D at ss_cold and 26 at D and 21 at P at
ss_hot (benches/blocks/predrv_tb.sp, schematic). In the whole driver's eye5
(schematic) this was 16 errors at ss_cold and 22 at ss_hot.

Causes, three:
- The CML latches were short of headroom. With the clock buffer's 0.2 V level
  shift the latch tail node sat at 0.09 V at ss_cold and 0.13 V at ss_hot, so
  the tail ran in triode at about 0.3 mA. The clock buffer's outputs, loaded by
  four 8u clock pairs and the clock wire, settled with a time constant near
  60 ps, so each latch saw a near-sinusoidal clock and its track and hold
  currents overlapped for most of the bit. The slave of the first flip-flop
  reached 0.19 V on an isolated one and did not regenerate in the hold phase.
- The fT-doubler had a gain near 0.9 on long runs and 0.6 on an isolated bit.
  Each half pair sees only half of the differential input, and the 8u devices
  ran at 25 uA/um.
- The converter output rises through the PMOS mirror and falls through the
  input device. With the 2u/4u first inverter, an isolated one at ya gave a
  pulse at a1 about 100 ps wide against 210 ps at b1, and the cross-coupled
  pairs at the second and third stages swallowed the narrow one.

Fix: the clock buffer's level shift was cut to 0.1 V and its current raised to
1.2 mA on 350 ohm loads (see cml-latch-headroom-and-clock.md), and the latch
track pair was made 4u and its hold pair 6u. In the pre-driver the fT-doubler was
replaced by a plain 4u pair on 0.4 mA with 1.3 kohm loads, which has a gain near
two and needs no reference, so the reference divider and its capacitor were
removed. The converter pairs were made 4u, because they now see the full
swing. The first inverter was made 3u/3u, which moves its threshold down to the
middle of the slow converter edge, so the isolated-bit pulses at a1 and b1 have
nearly equal widths and the skew correction no longer fights them.

A chain on its own, driven by a full-swing input through a 75 ps time constant,
narrowed an isolated one by 58 ps at ss_hot with 1 kohm input loads and by 19 ps
with 1.3 kohm loads, which is why the loads are 1.3 kohm.

The block testbench (benches/blocks/predrv_tb.sp, schematic) now models the leg
drivers' switch gates at the sizes of legdrv_p and legdrv_n (146u NMOS and 220u
PMOS on D and DB, 110u and 160u on P and PB), about three times the old load.
Its results after the fix are listed in the table below.

| Corner | Errors D, P | Isolated one, D (ps) | Isolated zero, D (ps) | Skew D/DB, P/PB (ps) | Pre-driver current (mA) |
|---|---|---|---|---|---|
| tt | 0, 0 | -1 to +8 | -15 to 0 | 6.8, 7.0 | 7.84 |
| ss_cold | 0, 0 | -11 to +9 | -18 to +2 | 3.7, 4.1 | 6.91 |
| ss_hot | 0, 0 | -31 to +19 | -37 to +14 | 3.1, 4.1 | 6.88 |
| ff_cold | 0, 0 | +5 to +10 | -13 to 0 | 9.4, 9.2 | 8.76 |

The isolated-bit widths are the difference from one UI. An isolated zero at
ss_hot is still 37 ps short, just outside the 30 ps aim.

The whole driver's eye5 (cells schematic, outstage from its capacitance
extraction) now has no bit errors at the slow corners. Its figures are listed in
the table below. The jitter at ss_hot is still over the 30 ps row, mostly as
data-dependent delay: the delay from clock to D spreads over 37 ps at ss_hot in
the block testbench against 15 ps at tt, because an isolated bit leaves the
first flip-flop at about 70% of its swing.

| Corner | Errors | Eye height (mV) | Jitter (ps) |
|---|---|---|---|
| tt | 0 | 361 | 5.4 |
| ss_cold | 0 | 321 | 19.9 |
| ss_hot | 0 | 274 | 41.1 |

## Current

Two cuts in the pre-driver's current were tried on the whole driver's eye5
(schematic, ss_hot, the same tree for all three runs) and dropped, because each
cost slow-corner margin. The runs are listed in the table below.

| Pre-driver | Current at ss_hot (mA) | Eye height (mV) | Jitter (ps) |
|---|---|---|---|
| As built: input pair 0.4 mA on 1.3 kohm, final inverter 36u/76u | 6.56 | 280 | 41.5 |
| Input pair 0.3 mA on 1.6 kohm | 6.40 | 267 | 46.4 |
| As above, and final inverter 24u/50u after an 8u/16u stage | 5.66 | 240 | 54.3 |

The smaller buffers slowed the 20-80% rising edge at D from 54 ps to 72 ps at ss_hot
(benches/blocks/predrv_tb.sp), and the slower edge reached the leg gates as
data-dependent delay. The rail buffers take most of the pre-driver's current,
so the next attempt is at the leg drivers' switch gates, which are its load.
