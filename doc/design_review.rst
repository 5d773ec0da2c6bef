=====================
Costel design review
=====================

The plan was read against the specification before the circuits were drawn up,
by working concrete cases through it (headroom, ranges, stability and start-up
at the worst corner, held states, the run time of the longest bench) and by
recomputing its budgets. The cases below held for the plan as it then stood.
Each row gives the failing case, its severity, what the design does about it
and the bench or run of this project that covers it. Where a cover is still to
come, the row says so and signoff/pending lists it.

1. Findings
===========

The findings are listed in the order in which they were raised.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - 1
     - A CML final stage cannot swing the 0.7 pF leg gates within a bit inside
       the power budget (about 7.7 mA for the PMOS half alone).
     - Blocks power or eye
     - CMOS three-level leg drivers (legdrv_p, legdrv_n) after the CML input
       stage of the pre-driver.
     - eye5 (power, eye, jitter) and levels at every corner.
   * - 2
     - Off-leg gate levels made as IR drops follow neither supply nor
       threshold; at ff_cold in the low range the off legs conduct and the
       de-emphasis reaches 4 to 6 dB.
     - Blocks de-emphasis
     - Off gates go to the rails through the CMOS drivers.
     - levels at ff_cold in both ranges, and levels at the ff, 85 C, 1.26 V
       crossing (``make crossings``, doc/crossings.md). No bench prints the
       off-leg current yet.
   * - 3
     - With MNT/10 inside a replica servoed to a fixed current, VTRIM no longer
       moves the steady N current, and replica mismatch drives VTRIM to a rail.
     - Blocks common mode after idle
     - Each replica's target is 2/3 of a saturated 1/10 copy of its own source,
       MN with MNT, so VTRIM moves both states in proportion.
     - cm and loops in both held states; 1 us of held data followed by PRBS7
       (``make sweep-held``, doc/sweeps.md).
   * - 4
     - An unreset CML latch settles balanced with a static clock, so Dn and Dp
       are zero and cm and loops measure a state that never occurs.
     - Hides cm and loop misses
     - Every latch gets a defined state: .ic at the start of the levels and
       eye transients, and clock edges on static data in cm, loops and
       startup, whose operating points are then seeded with every node of the
       loading transient's last point. The post script checks the held state.
     - The held-state check in the cm, loops and startup post scripts.
   * - 5
     - A 1 us run with the clock running costs about 200 CPU minutes, and the
       startup time cannot be read while the outputs switch every bit.
     - Blocks CI
     - startup ramps the supply with static data and three clock edges; cm
       and loops are operating points and AC runs.
     - CI wall time printed by .ci/run; startup at every corner.
   * - 6
     - At ss_cold the NMOS leg has about 0.12 V of overdrive with body effect,
       so a 60 um leg passes far less than 6 mA.
     - Costs margin
     - Legs of 300 um (PMOS) and 200 um (NMOS).
     - swing_high and eye5 at ss_cold.
   * - 7
     - The charge on TOP and BOT at each change between transition and repeat
       boosts the first transition after a run and delays the first repeated
       bit.
     - Costs emphasis and eye margin, model agreement
     - MP and MN at 0.3 um; levels has a 0101 lead-in and prints both
       transition swings; the model carries the charge released on the first
       transition after a run and the settling tail after each change, each
       half apart, measured at each corner.
     - levels at every corner; model and model_levels, whose block runs
       measure those charges.
   * - 8
     - A follower level shift cannot give the swing the pairs need at
       ss_cold.
     - Blocked the earlier plan
     - Each pre-driver chain is an fT doubler, then a plain CML gain stage,
       then the CML-to-CMOS converters; no follower shift is left in the data
       path.
     - eye5 and jitter at every corner, and the predrv block bench (errors and
       isolated-bit widths at D and P).
   * - 9
     - A k = 20 replica leg uses the whole de-emphasis window in mismatch, and
       a channel with 1 dB of DC loss moves the delivered de-emphasis.
     - Costs margin
     - k = 10; the channel has under 0.2 dB of DC loss; swing and de-emphasis
       are taken on the reference load.
     - levels at every corner; the channel's pytest case; levels over 30
       mismatch samples at tt (``make sweep-mismatch``, doc/sweeps.md).
   * - 10
     - The floating far end leaves the channel's shunt capacitance on the
       output common-mode node, so a common-mode loop judged with pads alone
       reads about 25 degrees optimistic.
     - Blocks cm_loop_pm
     - loops runs the common-mode loop with and without the channel and
       reports the worse.
     - loops (cases cmtc and cmrc).
   * - 11
     - In the low range the output pole halves while the trim gm falls only to
       0.7, and the low-range offset was never measured.
     - Blocks cm rows
     - cm, loops and startup run both ranges and report the worst.
     - cm, loops and startup.
   * - 12
     - The swing rows saw only transitions boosted by a preceding run, so a
       part with 480 mVppd on 0101 data could pass.
     - Hides a swing miss
     - levels has a 16-bit 0101 lead-in; the swing figure is the one of the
       two transition swings farther from nominal.
     - levels (swing_high_run_mvppd and swing_high_plain_mvppd are printed).
   * - 13
     - Mismatch sampled at tt alone hides an ss_cold part with a systematic
       offset plus mismatch beyond 40 mV.
     - Hides cm_offset_mismatch
     - 30 fixed-seed samples of cm at each of the four corners.
     - cm_offset_mismatch in CI.
   * - 14
     - The common-mode output impedance already has -35 degrees at 30 MHz,
       so a 0.5 mS OTA on 3 pF has 20 to 37 degrees of margin.
     - Blocks cm_loop_pm
     - Crossover below about 10 MHz from a small OTA transconductance; VBP
       and VBN decoupled.
     - loops at every corner, both ranges, with and without the channel.
   * - 15
     - .ic does not act on .op or .ac, so a deck setting its latches that way
       measures balanced latches.
     - Hides cm, loop and startup misses
     - cm and loops load each state by clock edges in a short transient and
       seed their .op and .ac with every node of its last point; startup gives
       clock edges after the ramp; the held-state check in each post script.
     - Post scripts of cm, loops and startup.
   * - 16
     - A saturated copy draining into a mirror diode near 0.6 V runs about
       11% above MP, which sits at 0.2 to 0.4 V, so IS becomes 0.74 IT.
     - Blocks de-emphasis
     - Each copy drains through a fully-on leg/10 into a node near the
       transition output level, set by the copy's own return resistors.
     - levels; the emref block bench prints the copy-to-source ratio.
   * - 17
     - The budget left out the rail buffers and undercounted emref, so the
       total reaches 25 to 28 mW against 24 mW.
     - Blocks power
     - eye5 prints every block group's supply current; power was recovered
       in the leg-driver switches and the pre-driver's last stages, emref's
       PMOS copy and the clock buffer.
     - power at tt in CI.
   * - 18
     - A RANGE change leaves VTRIM at the old range's value and moves the
       common mode for tens of nanoseconds.
     - Costs margin after a RANGE change
     - MNT and its emref copies are in halves, one turned off by RANGE
       through VTRIMH.
     - A RANGE change during PRBS7 (``make sweep-range``, doc/sweeps.md). The
       common mode still moves by some hundred millivolts after each change,
       because the limit levels take 100 to 150 ns to reach their new range,
       and bits are lost after RANGE rises; this stands open in
       signoff/pending.
   * - 19
     - At equal output swing a doubler has half a plain pair's gain, so a
       doubler in place of the present pair brings the isolated bit at
       ss_hot to the converter at 0.17 to 0.28 V instead of 0.52 V.
     - Blocks function and jitter_5g at ss_hot
     - Each chain is a doubler (4u halves on 2 x 0.2 mA, reference from a
       replica of the latch load), then a plain 8u CML gain stage, then the
       converter.
     - eye5 (errors, jitter) at every corner; the predrv block bench with
       its isolated-bit widths and its input capacitance ratio
       (predrv_cin_ratio, which reads 0.80 to 0.82 against 0.7 and stands in
       signoff/pending).
   * - 20
     - Decoded single switches delay the turn-on of the leg drivers while the
       off switches stay on raw rails, so an N leg turns off early at a run
       end and lifts the common mode by 50 to 100 mV.
     - Blocks cm_offset_traffic
     - Every switch of a leg driver, the off and sink switches included, sits
       one decode gate behind the rails; the N off level is the slower one,
       and the N full-on pull-up brings the arriving leg on first at ss.
     - cm_offset_traffic and jitter_5g (eye5) at every corner; the trials
       between the ff_cold jitter and the slow-corner common mode are in
       doc/notes/legdrv-decoded-jitter-ff-cold.md.
   * - 21
     - The doublers add 0.8 mA and the drawn core about 0.2 mA to a measured
       19.84 mA, 20.8 mA (25.0 mW) against 20.0 mA.
     - Blocks power
     - The clock buffer stays at 0.92 mA and emref at 1.75 mA or more; decoded
       drive took 77% of the gate width off the pre-driver's rails.
     - power at tt in CI, with eye5's per-block currents (22.1 mW with the
       doublers, schematic blocks, extracted output stage).
   * - 22
     - Once cmota, emref and legdrv_p are drawn, a fault patch that changes
       only the schematic leaves their extraction unchanged, so the fault
       reads clean or the run crashes.
     - Blocks CI (faults uncaught)
     - A fault in a drawn block patches its layout script as well and
       rebuilds with ``build = "make layout"``, as the output stage's layout
       fault does.
     - The faults of signoff/costel.toml on cm_offset, emphasis_target_p and
       model_deemphasis_high (cmota and emref), and of signoff/legdrv_p.toml on
       legdrv_p_settle; each patched copy rebuilds its GDS and the merged
       extraction, passes LVS and fails its row (clean-clone CI run quoted in
       the README).
   * - 23
     - Waiting out the common-mode loop (30 to 75 ns) after loading each held
       state would cost 10 to 20 CPU hours over the mismatch samples.
     - Costs CI time
     - Each held state is loaded by a transient of a few nanoseconds with
       clock edges on static data, and its figures are read from an
       operating point seeded with every node of that transient's last point.
       Each deck holds one driver, the repeat state's operating point starts
       the other decks, and a failed starting point falls back in turn to
       guesses, none, and last the transient operating point.
     - cm at every corner and its 30 samples at each (cm_offset,
       cm_offset_mismatch), loops, and the CPU time that .ci/run prints.
   * - 24
     - The output common mode moves with the data: the 1 ns running mean of
       CT spanned about 90 mV at ss_cold and 80 mV at ss_hot in PRBS7, since
       each held state needs its own VTRIM.
     - Costs common-mode margin
     - emref's NMOS target is 8:13, so the held transition and repeat states
       sit within 11 mV of one VTRIM; the shift left at the limit edges of the
       leg drivers is held by the fast path of finding 25.
     - eye5 (cm_ac_mvpp) at every corner and cm's VTRIM of each held state.
   * - 25
     - After a held zero, the first PRBS7 period's mean common mode read
       -52.9 mV at ff, 1.26 V, 85 C, and -110.8 mV with mismatch.
     - Blocks cm_offset_traffic
     - 9.6 pF from CT to VTRIM, half-trim N source, longer OTA mirror.
     - make traffic
