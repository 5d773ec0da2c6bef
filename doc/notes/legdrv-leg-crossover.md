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

## Common mode in traffic

Once the slow-corner pre-driver was fixed, eye5 (schematic blocks, extracted
output stage) read the mean far-end common mode 47 mV above VDD/2 at tt and
about 100 mV at ss_hot and ss_cold, against 3 to 7 mV for the same core with the
earlier pre-driver. The common mode stepped up from the held state within the
first nanoseconds of traffic, and the loop (crossover near 5 MHz) corrects it
only over some 100 ns, longer than the PRBS7 run.

Cause: an N leg that leaves the limit level has its gate only about 0.07 V above
its turn-off point, so the 36u pull-down turned it off some 40 ps before the
other N leg turned on. For that time the N sources had no path, BOT fell, and
the P side pushed the output common mode up by a few tens of millivolts at every
transition out of a run. The P leg at its limit level sits further from
turn-off, so its gap was shorter and the two did not cancel. The new pre-driver
moved the D and DB edges by a few picoseconds, enough to change the balance.

Fix: the legdrv_n pull-down was cut to 10u, then 7u, so that an N leg leaving
the limit level turns off after the other has turned on. The overlap this gives
on the other edges costs nothing, because the sources are current sources. With
10u the eye5 figure was 10 mV at tt and 30 mV at ss_hot, and the ss_hot jitter
fell from 41 to 22 ps, since the N leg no longer steps the output on those
edges.
