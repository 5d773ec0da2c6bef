# Decoded leg drivers: faster full-on switches raised the jitter

At commit f52d9d4 eye5 at tt (schematic blocks, extracted output stage) read
32.1 ps of jitter against the specification's 30 ps, where the two-high stacks
gave 17.5 ps. The far-end crossings that end a run came 18 ps before the median
crossing (12.5 ps with the stacks), and those after an isolated bit that follows
a run came up to 12 ps after it (4 ps with the stacks).

Faster edges were tried first. The legdrv_p pull-down was raised from 36u to
44u and the legdrv_n pull-up from 26u to 32u, with the NOR's series PMOS at 16u,
so that the gates keep their crossing order. eye5 at tt read 33.7 ps and
-29.8 mV. The same with the pre-driver's last two rail-buffer stages at 1.5 times
their width read 32.6 ps and -44.8 mV.

Cause: the jitter follows the strength of the full-on switches, so faster
edges move it the wrong way. The mechanism was not traced.

Fix: the full-on switches were made weaker instead (see legdrv-decoded-jitter.md).
These runs were made on uncommitted trees, each the tree of commit f52d9d4 with
the changes above.
