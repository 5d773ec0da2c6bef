# Model eye low by 7% without the edge charge

The first cut of the SystemVerilog model took each half's transition current
from the middle 40% of the 0101 bits of the block runs. The model bench at tt
(schematic blocks, extracted output stage) gave a model eye of 332.9 mV against
357.3 mV on the transistors, -6.8%. The model's levels at the reference load
were within 1 to 5% of the transistors', and the far-end traces showed the
model short on isolated bits.

Cause: every transition bit of the transistors carries 4% (high range) to 11%
(low range) more charge than its mid-bit current over the bit, as an overshoot
just after the crossing and a bump just before the next one. The channel
integrates that charge, so the far-end eye sees it, while the mid-bit levels
do not.

Fix: an edge charge QE per half and range, delivered above IT by every
transition with the release time constant TR. It is measured as the charge of a
whole 0101 bit above its flat level, and the flat level is corrected for the
part of the edge charge's decay inside the level window. With it the harness
rerun of the same block runs gave -5.3% at tt, -1.0% at ss_cold, +0.6% at
ss_hot and -5.0% at ff_cold (against the transistor eyes of the CI run of
93d572e at the last three).

Taking the transition current from the whole bit instead (no new parameter)
gave -2.5% at tt, but raised the model's mid-bit levels by 3% in the high
range and 8% in the low range, so it was not kept.
