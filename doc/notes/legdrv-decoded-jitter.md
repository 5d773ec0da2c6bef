# Decoded leg drivers: far-end jitter over the limit at tt

With the crossing order restored (commit f52d9d4), eye5 at tt (schematic blocks,
extracted output stage) read 32.1 ps of jitter against the specification's
30 ps, where the two-high stacks gave 17.5 ps. ss_hot (12.8 ps) and ss_cold
(8.0 ps) were within the limit.

The far-end crossings were sorted by the bits before them. With the stacks a
crossing that ends a run came 12.5 ps before the median and one after an
isolated bit that follows a run up to 4 ps after it. With the decoded drive
these were 18 ps early and 12 ps late. At the near end (leg driver testbench,
ideal rails) the spread grew only from 35 to 38 ps, so the channel turns a small
change of the output edge into most of the difference.

Cause: in every run the jitter followed the strength of the full-on switches,
and it rose when they were made faster (legdrv-decoded-faster-switches.md). The
single switches had been sized to match the gate edges of the stacks. The
mechanism in the channel was not traced further.

Fix: the full-on switches were made weaker, keeping the N gates about 30 ps
behind the P gates. The runs at tt are listed below, each eye5 on the tree of
commit f52d9d4 with the sizes given.

| legdrv_p pull-down | legdrv_n pull-up | Jitter (ps) | Common mode (mV) | Power (mW) |
|---|---|---|---|---|
| 36u | 26u | 32.1 | -30.2 | 21.18 |
| 28u | 26u | 30.5 | -42.5 | 21.01 |
| 28u | 22u | 29.5 | -32.8 | 20.96 |
| 24u | 19u | 22.9 | -18.9 | 20.68 |

The last row is commit 3ca6f92, with its decode gates scaled with the switches
(NOR series PMOS 10u, NAND series NMOS 4u). It failed at the slow corners
(legdrv-decoded-slow-corner-cm.md), and the 28u and 22u row was kept. In the
28u rows the NOR's series PMOS was 12u, and the NAND's series NMOS stayed 5u
with the 22u pull-up.
