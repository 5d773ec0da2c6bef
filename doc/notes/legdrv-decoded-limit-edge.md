# Decoded leg drivers: slow NMOS leg limit edge

At commit dc18c52 the leg driver testbench at tt (schematic) showed the NMOS
leg gate still at 0.97 V in the middle of the second bit of a run, against
0.80 V for the two-high stacks, and 241 ps to settle on the limit level
against 170 ps. The N legs therefore carried extra current on every second bit,
which pulls the common mode down.

Cause: the legdrv_n limit switch (10.5u) was weaker than the 21u stack it
replaced, and the 44u pull-up was released 27 ps after the limit switch closed.

Fix: the limit switch was made 16u and the release devices of its NAND 12u.
The limit edge settled in 196 ps and the release came 2 ps before the limit
switch. eye5 at tt (schematic blocks, extracted output stage, the tree of
commit dc18c52 with these changes) read -88.1 mV, so this cause was a small
part of the offset. See legdrv-decoded-crossing-order.md.
