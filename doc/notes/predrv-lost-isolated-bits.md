# Pre-driver loses isolated ones after a run of zeros

With a 4u converter pair and a 1u/3u first inverter, the data chain of the
pre-driver dropped every isolated one that followed two or more zeros (8 errors
at D over the PRBS7 run, schematic, tt), while the previous-bit chain passed.

Cause: the first flip-flop's output reaches only about 0.28 V of its 0.4 V swing
on such a bit (0.23 V at ss_cold). The fT-doubler passed a smaller swing still,
the converter pair did not steer fully, and its output peaked near 0.94 V for a
few tens of picoseconds. The pulse was then lost in the inverter chain.

Fix: the converter pair was widened to 6u (ng=3) so that it steers on the weak
bit, the converter tail was raised to 0.3 mA, the fT-doubler loads were raised
to 1.3 kohm for a gain above one, and the first inverter was made 2u/4u. D and
P show no errors at tt and ff_cold.

Not fixed at the slow corners. At ss_cold the previous-bit chain is clean but D
loses 8 isolated bits. At ss_hot D loses 26 bits and P 21. There an isolated one
from the first flip-flop reaches 0.19 V of its 0.35 V swing, the converter output
that D follows rises through the PMOS mirror and peaks at 0.73 V for about 40 ps,
and the first inverter never crosses. The complementary chain (DB, driven by the
faster falling converter edge) does switch, but the cross-coupled inverters at
the second stage are too weak to carry D with it. A faster rising converter edge
or more swing from the flip-flops at the slow corners is needed.
