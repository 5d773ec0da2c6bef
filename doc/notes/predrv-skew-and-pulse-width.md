# Pre-driver D/DB skew and pulse-width distortion

The first working pre-driver had 55 ps of skew between D and DB at tt, and an
isolated one at D came out 121 ps narrow while an isolated zero came out 94 ps
wide (benches/blocks/predrv_tb.sp, schematic).

Cause: every rising edge of D starts as a rising converter output, which is
pulled up through the PMOS mirror and is slower than the falling output pulled
down by the input device. The first inverter's NMOS was also weaker than its
PMOS. Each stage added to the same asymmetry, so rising edges of D (and falling
edges of DB) were late.

Fix: the two buffers of a chain are tied by cross-coupled inverters at the
second and third inverter outputs, a third of the size of the driving inverter.
A rising D then pairs with a falling DB that is driven by the fast converter
edge, and both settle on the average. The first inverter was sized 2u/4u. The
skew is now under 5 ps at tt.

A third cross-coupled pair at the first inverter outputs brought the skew to
1 ps at tt but was removed: at ss_cold it added enough hysteresis to swallow
isolated bits whose converter pulse was short.

The first inverter was later made 3u/3u for the slow-corner fix in
predrv-lost-isolated-bits.md. The skew stays under 10 ps at every corner in the
block testbench (9.4 ps at ff_cold, 6.8 ps at tt).
