# Limit level out of reach in the low range

With the replica target at 2:3 of the saturated copy, the levels bench
(schematic) gave 2.78 and 2.50 dB of de-emphasis at tt and 2.85 and 2.38 dB at
ff_cold, in the high and low range. Both sat near or under the 2.5 dB floor of
the specification's 3.5 +/- 1 dB.

Cause: two parts. The charge that TOP and BOT move at the end of a run boosts
the transition bit above the copy's current, and the servo OTAs leave about
0.02 of systematic offset on the ratio, so a 2:3 target gave a steady swing of
0.73 of the transition swing. Centring the target at 3:5 then showed the second
part. In the low range the limit level must sit about 40 mV nearer the rail
than in the high range, because MP and the leg both run at half their
overdrive. The NMOS follower of the PMOS leg driver, with its source near
0.63 V and its bulk at VSS, cannot lift the gate that far at 300 uA. The emref
block bench (both ranges) showed VLPF at 1.11 V at tt and 1.20 V at ff_cold,
against supplies of 1.20 and 1.26 V, and the same on the N side with VLNF at
its floor near 0.07 V. The servo was on its rail and held nothing; the loops
bench then read a loop gain of 0.94 at 1 kHz for the P servo at ff_cold in the
low range.

Fix: the copy and replica return resistors are 3:5, and the follower sinks
and sources (and their copies in emref) take a new pair of bias lines, VBLP
and VBLN, whose current halves in the low range with IT. Half the current
takes about 40 mV off each follower's gate-source voltage at ff_cold. The emref
bench then holds VLPF 0.09 to 0.14 V below the supply at every corner in both
ranges, and levels gives 3.64 and 3.55 dB at tt and 3.74 and 3.46 dB at
ff_cold (schematic). The low range's ratio stays about 0.03 above the high
range's (0.65 against 0.63), because the same OTA offset is a larger part of
the halved resistor drops.
