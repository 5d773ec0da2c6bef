# Decoded drive of the leg gates

Each leg driver decodes its four rail inputs (A, AB, S, SB) with three small
CMOS gates and drives every switch of the leg gate from one decoded level. A
single switch replaces each two-high stack, so the rails D, DB, P and PB carry
only the decode gates' inputs. Every switch, the off switch and the sink or
source switch included, sits exactly one gate stage behind the rails. The off
levels are taken from an inverter on the complementary rail rather than from
the rail itself, so that the off path cannot run ahead of the decoded on paths.
The follower, its bias sink or source, the sink switch and the 1.5 pF
decoupling caps are unchanged in size and current.

## Decoded levels

The decoded levels and the switches they drive are listed below.

| Cell | Level | Gate | Asserted when | Drives |
|---|---|---|---|---|
| legdrv_p | data | inverter on AB | A | pull-up xpu (42u), sink switch xnse (12u) |
| legdrv_p | fullon | NOR of AB and S | A and SB | pull-down xnd (28u) |
| legdrv_p | limitb (low) | NAND of A and S | A and S | follower drain switch xpl (21u) |
| legdrv_n | datab | inverter on A | AB | pull-down xnd (7u), source switch xpse (24u) |
| legdrv_n | fullonb (low) | NAND of A and SB | A and SB | pull-up xpu (22u) |
| legdrv_n | limit | NOR of AB and SB | A and S | follower drain switch xnl (16u) |

The input that changes last on the edge that matters sits at the output end of
each series pair. The release devices of the NOR and NAND are sized so that the
full-on switch lets go before the follower's drain switch closes on the second
bit of a run.

## Rail load

The gate width on each rail is given below, as the pre-driver testbench now
models it.

| Rail | Two-high stacks (NMOS / PMOS) | Decoded drive (NMOS / PMOS) | Removed |
|---|---|---|---|
| D, DB | 96u / 178u | 22u / 40u | 77% |
| P, PB | 77u / 112u | 16u / 28u | 77% |

The last two stages of the pre-driver's rail buffers were cut to the new load
(xi3 and xj3 3u / 7u, xi4 and xj4 8u / 16u, skew pair xk3 and xk4 1u / 2u). The
pre-driver block testbench at tt (schematic, commit 6a39ce5, whose loads are within 4u of these)
gave 37 to 41 ps edges on D, 3.5 ps of D/DB skew, isolated bits within -10.4
to +4.6 ps of their width and 3.58 mA.

## Results

eye5 was run on the schematic blocks with the extracted output stage. The
figures below are for the cells of commit 78c3e74. The stack figures at tt and
ss_cold come from eye5 on commit 2afded0.

| Figure | Limit | Stacks, tt | tt | ss_hot | ss_cold | Stacks, ss_cold |
|---|---|---|---|---|---|---|
| Errors | 0 | 0 | 0 | 0 | 0 | 0 |
| Eye height (mV) | at least 200 | 357.3 | 326.0 | 287.6 | 299.2 | 325.6 |
| Jitter (ps) | at most 30 | 17.5 | 29.5 | 16.0 | 6.1 | 3.5 |
| Common-mode offset (mV) | within 40 | +1.4 | -32.8 | +8.8 | -0.3 | +21.6 |
| Leg drivers (mA) | | 3.14 | 3.61 | 3.05 | 3.14 | |
| Pre-driver (mA) | | 6.13 | 3.45 | 3.02 | 2.99 | |
| Power (mW) | at most 24 at tt | 23.81 | 20.96 | 17.45 | 17.53 | |

The leg drivers and the pre-driver together draw 2.21 mA less at tt. The leg
drivers draw 0.47 mA more, because the switch gates are now charged by the
decode gates from their own supply, so they miss their budget of 3.0 mA.

The levels bench on the same cells (schematic blocks, extracted output stage)
gave the figures below.

| Figure | Limit | tt | ss_hot |
|---|---|---|---|
| Transition swing, high range (mVppd) | 510 to 690 | 562.7 | 556.2 |
| Transition swing, low range (mVppd) | 255 to 345 | 331.4 | 323.1 |
| De-emphasis, high range (dB) | 2.5 to 4.5 | 3.80 | 3.30 |
| De-emphasis, low range (dB) | 2.5 to 4.5 | 3.78 | 3.57 |

The leg driver testbench (ideal rails, schematic leg drivers, extracted output
stage) was run on commit 78c3e74 at tt and ss_hot, and on commit 2afded0 at tt
for the stacks. Delays are from the rail edge to mid-rail of the decoded level,
and settling is from the rail edge to 50 mV of the gate's final level.

| Figure | Stacks, tt | tt | ss_hot |
|---|---|---|---|
| Decoded on levels, P and N (ps) | | 41.3, 37.7 | 54.6, 51.1 |
| Decoded off levels, P and N (ps) | | 41.6, 43.0 | 55.3, 56.4 |
| Decoded limit levels, P and N (ps) | | 37.2, 37.4 | 48.7, 50.9 |
| N leaving off level after arriving on level at a run end (ps) | | 4.5 | 8.0 |
| P leg gate on, off (ps) | 84, 127 | 131, 171 | 157, 220 |
| N leg gate on (ps) | 110 | 153 | 149 |
| P and N leg gate to the limit level (ps) | 176, 170 | 189, 184 | 214, 208 |
| 0101 and run-end swing (Vppd) | 0.516, 0.678 | 0.538, 0.690 | 0.546, 0.645 |
| Held-ratio for 3.52 dB in traffic | 0.728 | 0.747 | 0.712 |
| Follower drain drop, P and N (mV) | | 28.3, 12.0 | 35.2, 14.4 |
| VLPF and VLNF movement (mV peak to peak) | 16.4, 28.5 | 16.0, 22.3 | 12.2, 17.8 |
| legdrv_p and legdrv_n supplies, PRBS (mA) | 1.45, 1.19 | 1.71, 1.35 | 1.55, 1.12 |
| Ideal rail buffers, PRBS (mA) | 1.97 | 0.81 | 0.77 |

The N leg's off edge from the full-on level does not reach 50 mV within a bit
at either corner, as with the stacks, because its 7u pull-down is kept weak.
The P pull-up stays slower than the pull-down at both corners.

## Open items

The jitter at tt has 0.5 ps of margin and rises with the strength of the
full-on switches, while the common mode at tt moves down when the legdrv_n
pull-up is made stronger and up at the slow corners when it is made weaker.
The sizes kept are a compromise between the two, and the runs are in
legdrv-decoded-jitter.md and legdrv-decoded-slow-corner-cm.md.

emref's copy of the limit path still has the two-high drain switch stacks. The
follower's drain drop in the limit state is given under the testbench figures.
The follower stays in saturation with either, so its current does not follow
the drop closely, but to stay a copy at half scale xfps1 and xfps2 can become
one 10.5u PMOS and xfns1 and xfns2 one 8u NMOS.

The planted fault legdrv_p_limit_stack_swapped patches the second device of
the old limit stack (xpl2), which no longer exists, so its patch does not apply.
The same fault on this cell puts SB in place of S on xlmn1 and xlmp2, the limit
NAND, which switches the follower in on transition bits.

Not run: ff_cold, eye10, cm, loops, startup, the model benches and the emref
testbench.
