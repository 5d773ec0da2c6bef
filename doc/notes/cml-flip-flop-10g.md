# CML flip-flop fails at 10 Gb/s

The two-flip-flop block testbench (benches/blocks/cmldff_tb.sp, schematic, tt)
runs without bit errors at 5 Gb/s but gives 7 errors on the first flip-flop and
13 on the second at 10 Gb/s.

Cause: each latch output carries about 100 fF (mostly the pre-driver's
fT-doubler input and wire) on a 1 kohm load, a time constant near one 100 ps
bit, and the clock buffer's swing falls to 0.20 V at 10 GHz. A stronger clock
buffer (1.1 mA) alone did not help. Twice the latch current with 500 ohm loads
cleared the first flip-flop but not the second, whose cause is not found yet.

Fix: none yet. 10 Gb/s is a stretch row, so the 5 Gb/s sizing stays. A lighter
pre-driver input or more latch current is the next attempt.
