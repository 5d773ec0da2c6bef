# Leg gates crossing at mid-rail starve the output stage

In the first cut of legdrv_p and legdrv_n the gate was pulled up and down with
about equal strength. In the leg driver testbench (benches/blocks/legdrv_tb.sp,
schematic, tt) every 0101 edge made xmp's current dip from 6 mA to 3.6 mA and
the N sources' current dip to 1.2 mA, about 40 ps after the rail edge.

Cause: both gates of a pair crossed near 0.5 V. At that level each PMOS leg acts
as a follower like in the limit state, so TOP rises and xmp drops into triode,
and the NMOS legs let BOT fall the same way. The stage then spends part of every
transition bit refilling TOP and BOT.

Fix: the turn-on path is made about twice as strong as the turn-off path
(legdrv_p pull-down stack 80u against a 60u pull-up, legdrv_n pull-up stack 100u
against a 36u pull-down). The PMOS gates now cross low and the NMOS gates high,
so both legs of a side conduct during the edge. The dips shrank to 4.2 mA (xmp)
and 2.3 mA (N sources), as the testbench prints them (imp_dip, imn_dip), and
the 0101 swing rose from 0.52 to 0.53 Vppd. The turn-off edges now take 90 to
115 ps to reach 50 mV of the rail at tt, which is accepted because the leg is
off long before that. The N dip is still deep, and a later delay of the
turn-off edge (or a stronger N turn-on stack) is the next step.
