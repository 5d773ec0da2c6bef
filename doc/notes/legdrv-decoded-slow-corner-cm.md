# Decoded leg drivers: common mode high at the slow corners

Commit 3ca6f92 (legdrv_p pull-down 24u, legdrv_n pull-up 19u) met every eye5
row at tt (schematic blocks, extracted output stage): 22.9 ps of jitter and
-18.9 mV of common-mode offset. At ss_hot eye5 read +61.9 mV, a 241 mV eye
and 25.7 ps of jitter, and at ss_cold +43.2 mV, against the specification's
40 mV. Commit f52d9d4, with a 26u pull-up, had read +11.5 and +2.6 mV there.

Cause: the offset is positive and grows at the slow corners, which is the
signature of an N leg that leaves the limit level before the other N leg has
turned on. The 19u pull-up is only about 1.2 times as strong as the 7u off
pull-down, and at ss the arriving gate rises too slowly to take over in time.

Fix: the legdrv_n pull-up was made 22u and the legdrv_p pull-down 28u
(commit 78c3e74). eye5 read -32.8 mV and 29.5 ps at tt, +8.8 mV and 16.0 ps at
ss_hot, and -0.3 mV and 6.1 ps at ss_cold. A 22u pull-up with the 24u pull-down
read -52.2 mV at tt, so both switches had to move together.
