# Held states in the operating-point benches

The first cm run returned both held states with the same output common mode and
Dn and Dp at only 225 mV, and the held-state check failed it.

Causes, two:
- The cm and loops decks placed several drivers on one IREF source, so each
  driver received a share of the 100 uA and every bias ran at half current. The
  clock buffer's static swing fell to 0.21 V and the latches could not hold.
  Each driver now has its own 100 uA source.
- An .op with .nodeset on the latch outputs either failed (Newton went to NaN,
  then gmin and source stepping dropped the nodesets) or converged to the other
  latch state.

Fix: cm takes each held state as the initial point of a transient solved with
the latch outputs held by .ic, and reads it 3 ns after they are released. The
loops bench (benches/loops.py) runs that transient first and uses its last point
as a .nodeset for every node of the .op and .ac, so the AC run sees the held
state. The post scripts still check Dn and Dp on the result.

## Starting point with the latch states clamped

In the signoff run of 2026-12-23 (schematic blocks, extracted output stage), 4
of the 120 mismatch samples of cm gave no figure: ss_cold sample 9 and ff_cold
samples 3, 22 and 26. In each, the transient's starting point with the latch
outputs clamped by .ic failed dynamic and true gmin stepping (one reported a
singular matrix at an emref return resistor), ngspice fell back to a transient
operating point that drops the clamps, and the delay flip-flop came up in its
master's state, so the held-state check failed the case. The same samples
without the .ic lines converged at the first gmin stepping. In every sample
whose starting point converged, every latch held its state.

Tried: starting values (.nodeset) on emref's servo nodes, and more gmin and
source steps. The first made two of the four converge but moved the failure to
other samples (4 of 60 at ss_cold and ff_cold); the second made all four worse.
Neither was kept. In the third attempt only the low output of each latch is
clamped, and the high output is left to its load resistor. The four samples
then converged and held their states (offsets of -17.0, -17.7, -21.1 and
+7.8 mV), and cm at tt gave the same -7.33 mV as before. Over all 120 samples,
though, 4 others failed the same way (ss_cold samples 1 and 3, ss_hot sample 19,
ff_cold sample 23), and the 116 that converged lay within -25.5 to +15.4 mV.
The change was kept because it clamps fewer nodes and fails no more often, and
the row stays open. Loading the states with clock edges before the reading, as
the startup deck does, avoids the clamps, but the common mode then needs about
10 ns to settle after the last edge; it is not built yet.
