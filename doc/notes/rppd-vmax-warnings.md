# rppd vmax warnings while a starting point is solved

The levels and cm logs carried OSDI warnings from the rppd resistors, for
example `n.xtr.xcore.xemr.xrpr4.nr1: WARNING: V(i1,c) voltage is greater than
specified by vmax`. They remain in the logs of the new cm bench, and only in one
place: the transient deck's starting point (cm_hold.log). The operating-point
deck that gives the figures (cm_op.log) carried none at tt or in any mismatch
sample that was read.

## 1. Cause

The rppd subcircuit of the kit is the r3_cmc model, and resistors_mod.lib sets
no vmax, so the model's default of 9.9e9 V applies. The warning is raised
when the voltage of an internal contact node (i1 or i2) against the body node
exceeds that value, so no solution of the circuit can raise it. It is raised by
Newton iterates that have diverged. Before the transient, ngspice first tries a
direct Newton solution of the starting point from zero with every latch
balanced, and that attempt fails and diverges. Dynamic gmin stepping then
converges, and at ss_cold nominal gmin and source stepping both failed and the
transient operating point (a pseudo-transient) was used. The warnings come from
the failed attempts. They name the same kind of resistors (emref return
resistors, latch, OTA and pre-driver loads) as in the old .ic runs, whose
clamped starting point also began with a failed direct attempt.

## 2. Effect on the figures

None. The transient's starting point only has to exist, because the clock edges
write every latch state after it, and the figures come from the seeded
operating point, whose Newton iterates stay near the solution. The warnings
did appear in the operating-point deck in one trial whose seed was taken too
early (a transient of 0.7 ns, see bench-held-states.md). There the
operating point also moved the delay flip-flop to the other state, and the
held-state check failed the case.

## 3. With one driver a deck

In the clean-clone CI run of 7e4c19f (cm and loops with one driver a deck and
the clock at its crossing at the loading transient's start), the warnings were
read in every log of the spec check. They appear in 82 of the 511 loading
transient logs of cm (named *_hold.log) and in 4 of those of loops, all of them
repeat decks, the first deck of each range, and in none of the 496
operating-point logs that give cm's figures. In
levels (tt and ss_hot) and eye5 (ss_hot) they sit between "Starting dynamic gmin
stepping" and "Dynamic gmin stepping completed" of the transient's starting
point, before "Initial Transient Solution". The cause is the one of section 1,
diverged iterates of a starting point that did not converge directly, and the
figures do not depend on them.
