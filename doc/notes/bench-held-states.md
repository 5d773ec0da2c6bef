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

## Loading by clock edges

In the fourth attempt the .ic clamps were removed from cm and loops, and every
held state is loaded the way the product loads it. cm became a command bench
(benches/cm.py) with one driver for each held state and range (four in one
circuit, pads, package and 100 ohm, no channel). The clock runs at 5 GHz and
rises at 100 and 300 ps. The data are one, and for the held transition they are
zero around the first edge only, so the second edge writes Dn one and Dp zero.
Every source ends at its t = 0 value, so the same circuit text serves the
transient and the operating point. The transient runs to 1.2 ns, and an .op
seeded by .nodeset with every node of its last point gives the figures. The
loops bench loads its six drivers the same way before its .op and .ac.

The held-state check now takes the CML swing from the same point, as the swing
of the retiming flip-flop's master, which the static data steer. At tt that is
412 mV, against 438 mV on Dn and -407 mV on Dp of the held transition. With
best-case resistors the swing is about 0.39 V, so a fixed 0.4 V reference
would ask a held latch for more than its corner gives.

The figures at tt are unchanged, because the operating point is the loop's
settled state, which the old transient approached.

| Figure | Old | Clock edges |
|---|---|---|
| cm.offset_mv, tt | -7.33 | -7.32 |
| cm.offset_mv, ss_cold | 3.1 | 3.12 |
| cm.offset_mv, ss_hot | 0.7 | 0.74 |
| cm.offset_mv, ff_cold | -13.6 | -13.64 |
| loops cm, emp, emn margins at tt (deg) | 75.6, 87.1, 93.0 | 75.6, 87.1, 93.0 |

The VTRIM of each held state at tt is 0.567 V (transition) and 0.583 V (repeat)
in the high range, and 0.556 V and 0.567 V in the low range.

Two trials were not kept. With the edges 200 ps apart and a transient of
0.7 ns, the seeded operating point moved the delay flip-flop of every held
transition to the repeat state at tt, in cm and in loops, and the held-state
check failed the cases. The seed was taken before the flip-flops and the
pre-driver had settled. Seeds taken at 1.2 ns and at 1 us gave the same figures
to 0.01 mV. Fewer Newton iterations at the transient's starting point were
also tried (no direct attempt, true gmin stepping, source stepping alone), and
only dynamic gmin stepping converged.

### Mismatch samples

The first mismatch run was stopped after 37 of the 124 cases. All 30 tt samples
held their states and lay within -20.1 to -3.7 mV (the old deck gave -17.9 to
+2.8 mV at tt). The samples do not match the old ones one for one, because the
deck has other instances and so other mismatch draws. At ss_cold, samples 2 and
5 gave no figure: the starting point of the transient failed dynamic and true
gmin stepping, source stepping and the transient operating point (timestep too
small), and the nominal ss_cold case needed the transient operating point,
which cost about 300 s. A starting point cannot load a state, because the clock
edges write every latch after it, so the mend is in the deck alone: cm.py now
gives the transient's starting point guesses near each held state (latch
outputs, rails, leg gates, TOP, BOT, CT and the servo lines), which the seeded
operating point does not carry. With them, ss_cold samples 1 to 5 all gave a figure
(-7.66, +16.97, see below, -6.53 and +10.16 mV), sample 1 as before. The
nominal ss_cold case still needs the transient operating point for its starting
point and gives 3.12 mV as before.

A sample cost 64 to 92 s of wall time with three runs at once on a shared
machine (mean 74 s), of which the transient took all but about 7 s. A loops run
at tt took 196 CPU s.

### Crossings

cm was run with this loading at four crossings where the old deck gave no
figure. The results are listed in the following table.

| Crossing | Result |
|---|---|
| ff_cold_wcs | -14.36 mV, every state held |
| ff_hot_high | no figure: Dp of the held transition at -307 mV against -322 mV (80% of a 402 mV swing) |
| ff_hot_low | no figure: Dp of the held transition at +396 mV, the delay flip-flop holds a one |
| ss_cold_bcs | 2.50 mV, every state held (measured swing in place of the fixed 0.4 V) |

Dp at ff_hot_low is the same +396 mV that the clamped deck read, so the delay
flip-flop's slave does not keep a zero there while its master follows a one,
whichever way the state is loaded. This is a finding on the flip-flop, not on
the bench.

### Clean-clone run of 3c0e81d

In the clean-clone .ci/run of commit 3c0e81d, 117 of the 120 samples held their
states: tt -20.1 to -3.7 mV, ss_cold -10.3 to +17.0 mV (27 samples), ss_hot
-11.3 to +10.9 mV and ff_cold -27.5 to -9.9 mV. ss_cold samples 18, 20 and 24
gave no figure. Their logs show that the starting point of the loading
transient failed dynamic and true gmin stepping and source stepping, and that
the transient operating point then stopped with a timestep too small. The
guesses near each held state did not carry these samples, so the row stays
open. The ss_cold samples also cost 3 to 10 CPU minutes each for the same
reason, which keeps the CI far over its CPU budget. A start that needs no
operating point of the whole four-driver circuit is the next thing to try.

## One driver a deck and a chain of starting points

Cause: the starting point of the four-driver loading transient is one operating
point of about 1700 nodes. At ss_cold it failed dynamic gmin stepping in the
nominal case and in many samples, and ngspice then ran its transient operating
point, which integrates 10 us and cost 200 s and more a case (225 CPU s for the
nominal ss_cold cm run). Whether the guesses help depends on the sample: in
ss_cold sample 4 the repeat state in the low range failed with the guesses and
converged in 1098 iterations without them.

Fix, in five parts:
- cm.sp and loops.sp hold one driver, with `.param` switches for the range, the
  held state and (in loops) the broken loop; loops drops the lines marked for the
  other load. A single driver's starting point solved at ss_cold in 1 to 3 s.
  The four decks of a mismatch sample draw the same devices, so a sample is one
  chip in its four held states.
- The repeat deck runs first. Its operating point is also the state at t = 0 of
  the transition deck of the same range (the same sources at t = 0), so every
  node of it seeds that deck's starting point, and the next range's repeat deck.
  A seed of the driver's own nodes alone did not converge; the whole point did,
  in 5 iterations.
- Each loading transient tries its starting points in turn: the seed, the
  guesses, no guesses, each with ngspice's transient operating point switched
  off (`optran 1 1 1 0 1n 0`), and only then the guesses with that fallback on.
  Each failed attempt leaves its log (NAME_1.log and on) and a line in the
  bench's log. A failed attempt costs about 9 s at ss_cold.
- The final .op also runs with the transient operating point off, so a figure
  always comes from a converged operating point, never from a 10 us integration
  from zero.
- The loading transient runs at `reltol=1e-3`. No figure is read from it, only
  the basin of its last point: at tt its seeded .op gave the same table to nine
  digits from transients at 1e-4 and 1e-3, and the transient needed 608 in place
  of 1317 iterations.

Not kept: a transient from zero (uic) with the servo lines set by .ic. The
circuit was not settled when the clock edges came, the pre-driver latched the
opposite data, and the .op from its last point needed gmin stepping and lost the
held transition.

Results at the same figures as before (cm -7.32 mV at tt and 3.12 mV at ss_cold;
loops 75.6, 87.1, 93.0 deg at tt and 79.4, 86.0, 92.6 deg at ss_cold), from
`signoff sim` of d2a3b56's benches (schematic blocks, extracted output stage):

| Run | Before | After |
|---|---|---|
| cm, tt, nominal | 40 CPU s | 16 CPU s |
| cm, ss_cold, nominal | 225 CPU s | 30 CPU s |
| loops, tt | 196 CPU s | 61 CPU s |
| loops, ss_cold | 254 CPU s | 50 CPU s |
| cm, ss_cold, 30 samples | 3 without a figure, 3 to 10 CPU min each | 30 of 30 held, 796 CPU s in all |

The 30 ss_cold samples lay within -8.2 to +15.4 mV. 10 of the 120 loading
transients needed a later start than their first (5 of them the transient
operating point, which made those samples cost 47 to 58 s of wall time).

## Balanced latches at the loading transient's start

In the clean-clone .ci/run of a11d80f (schematic blocks, extracted output
stage), 119 of the 120 samples held their states (tt -17.9 to +5.9, ss_cold -8.2 to +15.4, ss_hot -10.0 to +10.0, ff_cold -25.4
to -1.2 mV). ff_cold sample 19 gave no figure: its held repeat state in the high
range read Dn at -44 mV.

Cause: with the clock low, the retiming and delay flip-flops' slaves hold, and a
holding latch has a balanced solution as well as its two states. In that deck
the starting point of the loading transient reached the balanced one (Dn at
1.023 and 1.067 V, D low), from the guesses, from none, from the transient
operating point and from the low range's repeat point alike. The edges then
wrote Dn, D rose, and CT and VTRIM moved by about 40 mV. Their loop needs tens of
nanoseconds, so the .op seeded at 1.2 ns did not converge directly, and gmin
stepping took it back to the balanced solution.

Two mends:
- The loading transient starts with the clock at its crossing and takes it low
  by 50 ps, before the first edge. At the crossing every latch follows its data,
  so the starting point has one solution. The .op that gives the figures takes
  the clock low, as before. In that sample the starting point then held Dn at
  1.260 and 0.827 V, and the seeded .op converged in 6 iterations.
- A start also fails when the .op that follows needs gmin or source stepping,
  because stepping can leave a latch balanced. The next start is then tried,
  and a deck whose every start failed is run again after the others, seeded
  from another deck's operating point.

## Decoded leg drivers: two ss_cold samples without a figure

With the decoded leg drivers and the fT doubler (commit 599dd05, release run on
a clean clone), ss_cold samples 20 and 24 gave no cm figure: every start of the
low range's repeat deck failed, the seed point, the guesses, none and the
transient operating point alike (Newton stopped on too many iterations, then
gmin and source stepping failed). The other 118 samples held.

Cause: the decode gates add about thirty CMOS nodes that the guesses did not
name, so Newton started them between the rails. With the decoded levels added
to the guesses, sample 24 held and sample 20 still failed. Rerunning sample 20's
deck by hand, it converged once the guesses of TOP and BOT, or those of the
delay flip-flop's master, were left out, so the analog guesses led that sample
astray.

Fix: the guesses name every decoded level of each leg driver in the state, and
a second set of guesses, the logic levels alone (latches, rails and decoded
levels), is tried after the full set and before none. Each set is tried last
with ngspice's transient operating point as well. Sample 20's deck converged
by hand only in that last start, from the logic levels, with ngspice's
transient operating point.

## Drawn core: one ss_cold sample without a figure

With the whole core drawn and its equal fingers merged (doc/notes/extracted-fingers-cpu.md),
the `make test` run of 4756b8e (in the working tree, 8 cores) gave no figure for ss_cold sample 3:
every start of its repeat state in the low range failed, the last ones with
"timestep too small" at IREF and NaN branch currents in the final Newton
iterations. The same state's operating point seeded from the high range's
point failed every gmin and source step as well. The loading transient now
runs with rshunt=1e12 (1 Tohm from every node to ground) beside its looser
reltol, and its starting point then converged. The operating point that gives
the figures runs without it. `signoff sim signoff/costel.toml cm --corner
ss_cold` then gave a figure for all 30 samples (-8.7 to +12.8 mV), with the
nominal offset unchanged at +1.93 mV. Six of the 30 samples still reach their
repeat state in the low range only after the seed point and some guesses fail.

## Half-trim N source: one more ss_cold sample

With the N source half trim and the fast common-mode path in cmota
(doc/notes/output-common-mode-first-period.md), the signoff run of the working
tree gave no figure for ss_cold sample 8: every start of its repeat state in
the low range failed, the first at source stepping with VDD at 0.81 V. Its
loading deck was rerun by hand with more gmin and source steps, with more
Newton iterations, with gmin at 1e-10 and with 10 Gohm in place of 1 Tohm from
every node to ground. Only the last converged, and the loading transient now
runs with rshunt=1e10. `signoff sim signoff/costel.toml cm --corner ss_cold`
then gave a figure for all 30 samples (-9.5 to +12.8 mV), with the nominal
offset at +3.66 mV as in the failing run.
