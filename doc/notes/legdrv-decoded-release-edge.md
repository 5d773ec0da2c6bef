# Decoded leg drivers: full-on switch released late on the second bit of a run

The first cut of the decoded leg drivers (commit 3147443) ran eye5 at tt
(schematic blocks, extracted output stage) with no errors, a 318 mV eye, 25.0 ps
of jitter and 21.00 mW, but the common mode sat 95.1 mV below VDD/2 against the
specification's 40 mV. The leg driver testbench at tt (schematic) showed the
full-on switch of legdrv_n released 98 ps after the P rail edge, while the
follower's drain switch closed after 36 ps. legdrv_p showed 72 ps against 30 ps.

Cause: the decode gates were sized for their active edge only. The NAND that
drives the legdrv_n pull-up released it through a single 3u PMOS, and the NOR
that drives the legdrv_p pull-down released it through a single 2u NMOS. For
60 ps the full-on switch held the gate against the follower.

Fix: the release devices were made 6u (NAND PMOS) and 4u (NOR NMOS), which
brought the release to 51 ps and 40 ps. The common mode did not move (eye5 at
tt of commit a50eca6, -95.0 mV), so this was not the cause of the offset. See
legdrv-decoded-switch-strength.md.
