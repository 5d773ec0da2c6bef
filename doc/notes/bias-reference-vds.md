# Bias reference diodes set the source current 11% low

A plain diode-connected copy of one xmp finger (10u/0.3 at 150 uA) sits at a
VSD of about 0.72 V at tt, while xmp itself runs at about 0.37 V on a
transition bit. At L = 0.3 um the channel-length modulation is strong, so xmp
carried 5.35 mA instead of 6 mA in a DC sweep at its transition drain voltage
(schematic, tt). The NMOS copy of an xmn finger showed the same shortfall at
BOT near 0.4 V.

Cause: the reference diode runs at a drain voltage about twice that of the
source it biases.

Fix: an rppd resistor is placed between the copy's drain and its gate node, so
the copy's drain sits one IR drop closer to the rail. The drop is 2.6 kohm at
150 uA on the PMOS side and 1.2 kohm on the NMOS side. With the cmota loop
closed (benches/blocks/bias_tb.sp), xmp carries 6.05 mA and 3.09 mA at tt. The
remaining spread over the corners (5.61 to 6.44 mA in the high range) comes from
the reference mirror's own drain-voltage mismatch and from the drop following
VSG and the rppd corner. Mirror units were lengthened from 2u/1u to 4u/2u, which
recovered about 1% at ss.
