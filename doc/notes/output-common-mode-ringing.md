# Common-mode ringing of the package at 10 GHz

The first whole-driver levels run (schematic, tt, reference load without the
channel) showed the two outputs ringing together at 10 GHz, growing to about
+/- 1 V through the 0101 lead-in and dying out over each run of eight. The
differential signal was clean.

Cause: with the far-end resistor floating, the package inductance (1 nH) and the
line capacitance (0.3 pF) against the pad (1.2 pF) form a series resonance near
10 GHz in common mode. The current sources give the driver a high common-mode
impedance, and CT carried only a wire load, so nothing damped it. Each edge
kicks it, because the P and N sides do not switch their current at the same
instant, and 0101 data repeats the kick every 400 ps.

Fix: a 3.8 pF cap_cmim from CT to VSS in outstage, so the back-termination
halves load each pad with 50 ohm in common mode above about 2 GHz. The ringing
fell to about +/- 0.3 V in the same run but did not go. It is damped much more
with the channel in place. The remaining cause is the P/N imbalance at each
edge in the leg drivers, which is still open.
