# Power at tt over the limit

With the slow-corner pre-driver fixed, eye5 at tt (schematic blocks, extracted
output stage) drew 22.3 mA, 26.8 mW against the specification's 24 mW. The
pre-driver took 7.7 mA, the CML flip-flops and clock buffer 2.8 mA, the leg
drivers 3.6 mA and emref 2.3 mA.

Cause: most of the pre-driver's current charges the gates of the leg-driver
switches (about 1 pF on each of D, DB, P and PB), which were sized for the
fastest gate edge rather than for the eye. emref's saturated copies ran at 1/10
of the sources, and the clock buffer had been raised to 1.1 mA for the slow
corners.

Switching the follower sinks off on off bits came first and took 0.5 mW off
(26.8 to 26.3 mW with the earlier pre-driver). The later attempts, in the order
they were made, each measured by eye5 at tt and at ss_hot, are listed below.

| Design | Power at tt (mW) | Eye at ss_hot (mV) | Jitter at ss_hot (ps) |
|---|---|---|---|
| Pre-driver fixed, legdrv_n pull-down 16u | 26.6 | 304 | 31 |
| legdrv_n pull-down 10u | 26.6 | 309 | 22 |
| Leg-driver switches and the pre-driver's last two stages at 0.7 of their width | 24.5 | 309 | 23 |
| Also the PMOS saturated copy in emref at MP/20 | 24.1 | 310 | 23 |
| Also the clock buffer at 0.92 mA and the pull-down at 7u | 23.8 | 308 | 19 |

Fix: all of the above. The NMOS copy in emref stays at MN/10, because at MN/20
its 2.5 um and 1.25 um fingers carried 10 to 16% less than a 5 um finger of MN
(emref block bench, schematic), which would move the N side's de-emphasis by
about 1 dB. The margin left at tt is 0.2 mW.
