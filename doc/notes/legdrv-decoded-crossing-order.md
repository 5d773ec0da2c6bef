# Decoded leg drivers: N gates crossing too soon after the P gates

After the limit edge was fixed, eye5 at tt (schematic blocks, extracted output
stage) still read -88.1 mV of common-mode offset. The leg driver testbench's
stage and patterns were then run by hand with the limit levels fixed and its
ideal servo on CT (schematic, tt). In 0101 data CT fell by about 6 mV/ns, where
it held with the two-high stacks, and TOP and BOT sat 4 and 10 to 15 mV higher.

The crossing points of the gate pairs in 0101 data are given below, taken from
the D rail edge.

| Drive | P gates cross (ps) | N gates cross (ps) | N after P (ps) |
|---|---|---|---|
| Two-high stacks | 46 to 53 | 77 to 84 | 31 |
| Decoded, first sizes | 95 to 97 | 109 to 110 | 14 |
| Decoded, equal decode delay, 26u N pull-up | 91 to 93 | 121 to 123 | 30 |

Cause: the N decode gate (a NAND, active edge through series NMOS) was 12 ps
faster than the P decode gate (a NOR, active edge through series PMOS), and a
single 44u PMOS charges the N gate 30 ps faster than the 70u stack did. The N
legs turned on early against the P legs, BOT rose, the N sources drew more than
xmp supplied on every edge, and the common mode ran down.

Fix: every decode gate was sized for 37 to 44 ps from the rail edge to mid-rail
at tt, and the legdrv_n pull-up was made 26u, as fast as the stack it replaces.
eye5 of commit f52d9d4 read -30.2 mV at tt and +2.6 mV at ss_cold (21.6 mV with
the stacks). The jitter at tt rose to 32.1 ps, which is open (see
legdrv-decoded-jitter.md).
