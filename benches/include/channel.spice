* ==============================================================================
* channel.spice -- lumped lossy differential channel
* ==============================================================================
* Each series R||L pair has a shunt R-C twin of the same time constant with
* Rx * Rg = 2500, which keeps the ladder near 50 ohm while the loss rises with
* frequency.  Corners of 160 ps and 40 ps alternate to spread the loss like a
* trace with skin and dielectric loss.

* ------------------------------------------------------------------------------
* One leg
* ------------------------------------------------------------------------------

.subckt channel_leg IN OUT

* DC resistance
Rdc     IN    a0    1.0

* Line inductance, 60 ps per leg
L0      a0    s1    0.375n
L1      x1    s2    0.75n
L2      x2    s3    0.75n
L3      x3    s4    0.75n
L4      x4    OUT   0.375n

* Series loss, 160 ps and 40 ps corners
Rx1     s1    x1    13.0
Lx1     s1    x1    2.08n
Rx2     s2    x2    19.5
Lx2     s2    x2    0.78n
Rx3     s3    x3    13.0
Lx3     s3    x3    2.08n
Rx4     s4    x4    19.5
Lx4     s4    x4    0.78n

* Line capacitance
C1      s1    0     0.3p
C2      s2    0     0.3p
C3      s3    0     0.3p
C4      s4    0     0.3p

* Shunt loss, same corners
Rg1     s1    g1    192
Cg1     g1    0     0.833p
Rg2     s2    g2    128
Cg2     g2    0     0.3125p
Rg3     s3    g3    192
Cg3     g3    0     0.833p
Rg4     s4    g4    128
Cg4     g4    0     0.3125p

.ends channel_leg

* ------------------------------------------------------------------------------
* Differential channel
* ------------------------------------------------------------------------------

.subckt channel INP INN OUTP OUTN
Xp      INP   OUTP  channel_leg
Xn      INN   OUTN  channel_leg
.ends channel
