# Common-mode OTA settled in 880 ns at ss_hot

The power-up case of benches/blocks/cmloop_tb.sp (10 ns supply ramp, loop
closed, high range) took 882 ns at ss_hot from the supply at 90% until VTRIM was
within 1% and CT within 40 mV of VDD/2, against a 1000 ns limit. The tt case
took 451 ns.

Cause: with VTRIM still near VSS at power-up, the N side carries only xmn, so CT
rises to about 0.8 V. The source of the CT input device then follows CT up,
while its drain is held at VDD less the VSG of the 2u/2u mirror diode (0.77 V
at ss_hot). The input device went into triode with about 30 mV across it, so the
OTA delivered a small part of its tail current and VTRIM crept up at 0.7 V/us.

Fix: the mirror was changed to 4u/1u, whose lower VSG keeps the input device
saturated with CT high. Settling fell to 608 ns at ss_hot and 356 ns at tt, the
phase margin was unchanged within 2 degrees, and the systematic offset moved
from -4.5 mV to -11.5 mV at ff_cold. The rest of the time is the loop's own
settling, since the crossover is only 1.6 MHz at ss_hot in the high range and
cannot be raised without losing margin in the low range at ss_cold.

With the whole driver, the startup bench (schematic core, extracted outstage)
took 908 ns at ss_hot in the low range, against the 1000 ns limit. VTRIM rose
at about 1.8 V/us, overshot to 0.77 V against a final 0.64 V, and pulled VLNF
with it through the MNT copies in emref, so VLNF was the last line to settle.
Doubling the OTA tails alone (five stacked VBT units in place of ten) changed
the rise rate little, because the CT input device was still near triode.
The mirror was then widened to 8u/1u and the compensation capacitor cut to
3 pF, which the zero in series with it allows (worst phase margin 71.6 degrees
at ff_cold), and the N servo of emref was given a 50 uA tail. Startup at ss_hot
then took 805 ns, and cm_offset read -7.3 mV at tt and -13.7 mV at ff_cold.
