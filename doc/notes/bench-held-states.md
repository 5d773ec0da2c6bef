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
