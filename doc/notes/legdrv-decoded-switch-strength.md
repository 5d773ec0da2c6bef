# Decoded leg drivers: single switches weaker than the stacks

With the release edge fixed (commit a50eca6), eye5 at tt (schematic blocks,
extracted output stage) still read -95.0 mV of common-mode offset. In the leg
driver testbench at tt (schematic) the dip of xmp's current on 0101 edges had
deepened from 4.06 to 3.57 mA.

Cause: each single switch had been given half the width of the two-high stack
it replaced (28u for the legdrv_p pull-down, 35u for the legdrv_n pull-up). A
stack with its lower device fully on carries about 0.65 of one device of its
width, so the new pull-down was weaker than the old one, and the P gates crossed
higher.

Fix: 36u (legdrv_p pull-down) and 44u (legdrv_n pull-up), with their decode
gates scaled up. The xmp dip returned to 4.09 mA, but eye5 at tt of commit
dc18c52 read -91.9 mV, so the weaker switch was not the main cause either. See
legdrv-decoded-limit-edge.md.
