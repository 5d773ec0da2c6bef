# Pre-driver converter with a transimpedance inverter does not switch

The pre-driver's CML-to-CMOS converter was first tried as a mirror-loaded
differential pair feeding an inverter with a 3 kohm rppd feedback resistor, so
that the converter output would sit at the inverter's own threshold. In the
block testbench (benches/blocks/predrv_tb.sp, schematic, tt) the inverter output
moved only 0.15 to 0.45 V and D and P failed on most bits.

Cause: a small inverter (1u/2u, then 2u/5u) biased at its threshold has a gain
of only about 1.5 to 3 with 0.13 um devices, and it cannot sink the 0.15 to
0.2 mA converter current without its input moving far from the threshold. The
feedback then holds neither node, and the edges are slow.

Fix: the feedback inverter was dropped. The converter drives the first inverter
directly at full swing, with a half-unit bleed on both mirror nodes so that the
mirror never turns fully off. A variant that clamped the converter output with a
resistor to the mirror gate was also dropped, because it centred the output on
the mirror gate (0.48 V at tt), below the inverter threshold.
