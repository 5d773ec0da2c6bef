Costel loop gains of the common-mode and limit-level servos
* ==============================================================================
* loops.sp -- broken-loop AC testbench of the three servo loops
* ==============================================================================
* benches/loops.py runs this circuit once for each case and range, each time
* twice: a short transient whose clock edges load the held state, then an .op
* and .ac seeded with every node of its last point.  Every source but the clock
* ends at its t = 0 value, and the .op takes the clock low, so it sees the held
* state's static inputs.  Lines marked "channel
* only" or "pads only" are kept for the cases with and without the channel.

.param range      = 1
.param transition = 1
.param loop       = 1
.param lbreak     = 1G
.param cinject    = 1

vss   VSS   0     0
vdd   VDD   VSS   {vdd}
vrng  RANGE VSS   {range*vdd}

* ------------------------------------------------------------------------------
* Clock at 5 GHz, rising at 100 and 300 ps and low at the end
* ------------------------------------------------------------------------------
* With cross = 1 (the loading transient) the clock starts at its crossing, where
* every latch follows its data, so the starting point has one solution.  With the
* clock low a holding latch also has a balanced solution, which gmin stepping
* can find, and the outputs then change state on the first edges.  The .op that
* gives the figures takes cross = 0, the held state's static clock.

.param cross = 1
vckp  ckps  VSS   pwl(0 {vdd-0.4+0.2*cross} 50p {vdd-0.4} 100p {vdd-0.4} 120p {vdd} 200p {vdd}
+                     220p {vdd-0.4} 300p {vdd-0.4} 320p {vdd} 400p {vdd} 420p {vdd-0.4})
vckn  ckns  VSS   pwl(0 {vdd-0.2*cross} 50p {vdd} 100p {vdd} 120p {vdd-0.4} 200p {vdd-0.4}
+                     220p {vdd} 300p {vdd} 320p {vdd-0.4} 400p {vdd-0.4} 420p {vdd})
rckp  ckps  CKP   50
rckn  ckns  CKN   50

* ------------------------------------------------------------------------------
* Data, one; for the transition it is zero around the first edge only
* ------------------------------------------------------------------------------

.param dip = {0.4*transition}
vdp   dps   VSS   pwl(0 {vdd} 20p {vdd} 40p {vdd-dip} 180p {vdd-dip} 200p {vdd})
vdn   dns   VSS   pwl(0 {vdd-0.4} 20p {vdd-0.4} 40p {vdd-0.4+dip} 180p {vdd-0.4+dip} 200p {vdd-0.4})
rdp   dps   DINP  50
rdn   dns   DINN  50

* ------------------------------------------------------------------------------
* Driver with one loop broken at its OTA output
* ------------------------------------------------------------------------------
* The break is a 1 GH inductor (a DC short) and the far side is driven from an
* AC source through 1 F.  The common-mode loop (loop 1) breaks at the cmota
* output, so its side keeps a copy of the VTRIM gate load.  The limit-level
* loops (2 for PMOS, 3 for NMOS) break at the replica follower's gate, so the
* whole line stays on the OTA output and only a copy of that one gate is added.
* The two loops left closed get a 1 pH short and no load.

iref  VDD   IREF  100u
xdut  VDD VDD VDD VDD VDD VDD VDD VSS DINP DINN CKP CKN RANGE IREF OUTP OUTN
+     trim_r trim_d lpf_r lpf_d lnf_r lnf_d costel_core

ltrim trim_r trim_d {loop == 1 ? lbreak : 1p}
ctrim trim_d trim_s {loop == 1 ? cinject : 1e-21}
vtrim trim_s VSS    dc 0 ac {loop == 1 ? 1 : 0}
xtrw  trim_r VSS    cparasitic c={loop == 1 ? 120f : 1e-21}

llpf  lpf_r  lpf_d  {loop == 2 ? lbreak : 1p}
clpf  lpf_d  lpf_s  {loop == 2 ? cinject : 1e-21}
vlpf  lpf_s  VSS    dc 0 ac {loop == 2 ? 1 : 0}
xlpw  lpf_r  VSS    cparasitic c={loop == 2 ? 60f : 1e-21}

llnf  lnf_r  lnf_d  {loop == 3 ? lbreak : 1p}
clnf  lnf_d  lnf_s  {loop == 3 ? cinject : 1e-21}
vlnf  lnf_s  VSS    dc 0 ac {loop == 3 ? 1 : 0}
xlnw  lnf_r  VSS    cparasitic c={loop == 3 ? 60f : 1e-21}

* ------------------------------------------------------------------------------
* Pads, package, channel and far end
* ------------------------------------------------------------------------------

xpp   OUTP  LP    pad_package
xpn   OUTN  LN    pad_package
xfar  LP    LN    far_end                  $ pads only
xch   LP    LN    FP FN channel             $ channel only
xfarc FP    FN    far_end                   $ channel only

.include include/pad.spice
.include include/channel.spice
.include include/far_end.spice
.include ../cells/cmldff.spice
.include ../cells/costel_tx.spice

.end
