# CML latch headroom and clock at the slow corners

The CML latch stacks its data or hold pair, its clock pair and its tail on
1.14 V at the slow corners. With the clock buffer's 0.2 V level shift (240 ohm
shared load at 0.8 mA) the clock high level was 0.92 V at ss_cold, and the latch
tail node sat at 0.09 V at ss_cold, 0.13 V at ss_hot and 0.19 V at tt (predrv
block testbench, schematic). The tail then ran in triode and the four latches
drew 1.19 mA at ss_cold against 1.63 mA at tt. The clock buffer's outputs, each
loaded by four 8u clock-pair gates and 20 fF of wire on 500 ohm, settled with a
time constant near 60 ps, so the latches saw a near-sinusoidal 0.31 V clock. An
isolated bit at the first flip-flop's output reached 0.19 V of its 0.35 V swing
and was not regenerated in the hold phase. Probed in that slave at ss_hot (with
the level shift already cut), the track and hold currents each reached their
full 0.35 mA for only about 50 ps of a bit.

## 1. Fix

The clock buffer's shared load was cut to 80 ohm for a 0.1 V level shift, which
still leaves the clock pair about 0.2 V of drain-source voltage under a data
pair at the top of its swing. Its current was raised to 1.2 mA on 350 ohm loads,
so the swing stays at 0.4 V and the output time constant falls by a third. The
latch track pair was made 4u, which halves its gate load on the driving latch,
and the hold pair 6u so that a partial bit regenerates in the hold phase. The
clock pair stays 8u, because at ss_cold a 4u device needs 0.94 V of gate-source
voltage for 0.4 mA against 0.82 V for 8u, and that difference comes straight off
the tail. The latch tail node now sits at 0.13 V at ss_cold, 0.17 V at ss_hot
and 0.23 V at tt, and the four latches draw 1.48 mA at ss_cold (predrv block
testbench, schematic).

## 2. Attempts that did not work

Each was run on the predrv block testbench at ss_hot, schematic, over 12 ns of
the PRBS7 pattern. The worst isolated-bit level of the first flip-flop's output
(differential, at the best sampling phase) is listed for each in the table
below, against 194 mV before any change.

| Change | First flip-flop | Second flip-flop | Why it was dropped |
|---|---|---|---|
| 0.1 V level shift only | 240 mV | 300 mV | D still lost 21 bits |
| As above, all latch pairs 4u | 216 mV | 113 mV | the tail fell to 0.12 V, the latches drew 1.20 mA in all |
| Latch at 0.48 mA on 800 ohm | 245 mV | 157 mV | the tail fell to 0.15 V, current rose by 14% only |
| Clock buffer at 1.0 mA on 400 ohm, 4u latch pairs | 244 mV | 158 mV | too little clock swing gained for the current |
| Pre-driver converters on the flip-flop, no input stage | 176 mV | 19 mV | the converters' Miller load on the flip-flop |
| Ideal square clock (reference only) | 266 mV | 307 mV | shows what the clock buffer costs |

## 3. Held state with the clock stopped

The cm testbench (schematic, 30 mismatch samples at ss_cold) lost the held
transition state in 5 samples before the fix and in 2 (samples 2 and 19, both in
the low range) after it. In both of these the initial operating point of the
low-range run did not converge (gmin and source stepping failed, with a singular
matrix reported at the emref node rnr2 in sample 2), so ngspice fell back to a
transient operating point. That fallback drops the .ic on the latch outputs, so
the delay flip-flop powered up without its state and came up in its master's
state (Dp at +0.43 V at the first time point). In the other 28 samples the
operating point converged and every latch held. These two samples are therefore
not a hold failure of the latch, and the fix belongs to the convergence of the
whole-driver operating point.

At ff_cold (cm, 30 samples, schematic) 29 samples held both states. In
sample 30 the operating point and its transient fallback both failed (timestep
too small), so no state was read.

## 4. Current

The fix costs current. In the whole driver's eye5 at tt (cells schematic,
outstage extracted) the CML group (four latches and the clock buffer) draws
2.83 mA against 2.37 mA before and a 2.4 mA budget. The clock buffer takes
1.1 mA of it, and the latches 0.44 mA each now that their tails are out of
triode. With the clock buffer at 0.8 mA (120 ohm level shift, 500 ohm loads)
the worst bit at D opened to 365 mV at ss_hot against 551 mV at 1.2 mA (predrv
block testbench over 12 ns, schematic, old rail loads and 1 kohm pre-driver
input loads in both runs), so 1.2 mA was kept. Lower latch tails were not tried.
