Costel output common mode in one held data state and range
* ==============================================================================
* cm.sp -- held-state common-mode circuit, one driver
* ==============================================================================
* benches/cm.py runs this circuit once for each held state and range, each time
* twice: a transient whose clock edges load the state, then an .op seeded with
* every node of its last point.  Every source but the clock ends at its t = 0
* value, and the .op takes the clock low, so it sees the held state's static
* inputs.  One driver a deck keeps each starting point
* small enough to converge at ss_cold, and the four decks of a mismatch sample
* draw the same devices, so they are one chip in its four held states.

.param range      = 1
.param transition = 1

vss   VSS    0     0
vdd   VDD    VSS   {vdd}
vrng  RANGE  VSS   {range*vdd}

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
* Driver into pads, package and 100 ohm
* ------------------------------------------------------------------------------

iref  VDD   IREF  100u
xdut  VDD VSS DINP DINN CKP CKN RANGE IREF OUTP OUTN costel_tx
xpp   OUTP  LP    pad_package
xpn   OUTN  LN    pad_package
xfar  LP    LN    far_end

.include include/pad.spice
.include include/far_end.spice
.include ../cells/cmldff.spice
.include ../cells/costel_tx.spice

.end
