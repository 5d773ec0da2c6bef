# Common-mode loop margin at ff_cold

The loops bench (schematic, ff_cold) gave the common-mode loop 50.9 degrees of
phase margin in the low range with the channel and a repeated bit held, and
55.9 degrees once the limit levels were centred, against a 55 degree floor.
Its crossover was 4.1 to 4.8 MHz in every case.

Cause: at ff_cold the degeneration resistor is at its low end and MNT at its
highest transconductance, so the crossover sits nearest the pole of the output
common-mode node. With the channel's shunt capacitance on that node and the
higher output resistance of a repeated bit, the node's pole gave about 35
degrees of lag at the crossover.

Fix: a 5 kohm rppd in series with the 4 pF compensation capacitor puts a zero
at 8 MHz, which returns about 25 degrees near the crossover and moves it up by
only 5 to 10%. The pole it adds with the gate capacitance on VTRIM (about
0.25 pF) lies near 120 MHz. The loops bench at ff_cold then gave 77.7 degrees
in the worst case (low range, channel, repeated bit) and 84 to 108 degrees in
the others. The slew rate onto the capacitor, and so the start-up time, is
unchanged.
