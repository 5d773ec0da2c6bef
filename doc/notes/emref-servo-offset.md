# Limit-level servo: reference pulled up, then OTA offset

The first emref compared the replica output with a tap of an rppd divider and
returned the replica through 1 kohm to that tap. Its block bench (schematic,
operating point, tt) settled with VLPF at 0.45 V and the replica output at
1.0 V, a state it could not leave.

Cause: the replica's excess current flowed into the divider (about 10 kohm
Thevenin) and lifted the tap to 0.96 V, so both OTA inputs sat above the input
range of the NMOS pair and its gain collapsed. The loop then held a false
equilibrium with the replica leg fully on.

Fix: the saturated copy and the replica now return through resistors in the
ratio 2:3 to one shared diode. The servo compares the two resistor tops, which
sit near the output levels, and the diode voltage cancels. No divider is left.

The five-transistor servo OTAs then left 14 mV of systematic offset, because
their outputs (VLPF near 1.0 V, VLNF near 0.1 V) sit far from the mirror diode
voltage and the intrinsic gain of these devices at L = 2 um is only 25 to 30.
Longer devices did not help, since the output PMOS then came out of saturation.
Wide mirrors and a wide input pair brought the replica-to-copy ratio to 0.686
(P) and 0.674 (N) against 0.667 at tt, and 0.686 to 0.693 over the four
corners. The spread over corners is small, so the ratio is left to be centred
with the resistor ratio once the boost at the end of a run is known.
