Costel output common mode in both held data states, both ranges
* ==============================================================================
* cm.sp -- held-state common-mode circuit
* ==============================================================================
* benches/cm.py runs this circuit twice: a transient whose clock edges load the
* held states, then an .op seeded with every node of its last point.  Every
* source ends at its t = 0 value, so the .op sees the same static inputs.

vss   VSS    0     0
vdd   VDD    VSS   {vdd}
vrgh  RANGEH VSS   {vdd}
vrgl  RANGEL VSS   0

* ------------------------------------------------------------------------------
* Clock at 5 GHz, low at start and end, rising at 100 and 300 ps
* ------------------------------------------------------------------------------

vckp  ckps  VSS   pwl(0 {vdd-0.4} 100p {vdd-0.4} 120p {vdd} 200p {vdd} 220p {vdd-0.4}
+                     300p {vdd-0.4} 320p {vdd} 400p {vdd} 420p {vdd-0.4})
vckn  ckns  VSS   pwl(0 {vdd} 100p {vdd} 120p {vdd-0.4} 200p {vdd-0.4} 220p {vdd}
+                     300p {vdd} 320p {vdd-0.4} 400p {vdd-0.4} 420p {vdd})
rckp  ckps  CKP   50
rckn  ckns  CKN   50

* ------------------------------------------------------------------------------
* Data, one; the transition's data is zero around the first edge only
* ------------------------------------------------------------------------------

vtp   tps   VSS   pwl(0 {vdd} 20p {vdd} 40p {vdd-0.4} 180p {vdd-0.4} 200p {vdd})
vtn   tns   VSS   pwl(0 {vdd-0.4} 20p {vdd-0.4} 40p {vdd} 180p {vdd} 200p {vdd-0.4})
rtp   tps   DTP   50
rtn   tns   DTN   50
vrp   rps   VSS   {vdd}
vrn   rns   VSS   {vdd-0.4}
rrp   rps   DRP   50
rrn   rns   DRN   50

* ------------------------------------------------------------------------------
* One driver a held state and range, each into pads, package and 100 ohm
* ------------------------------------------------------------------------------

itrh  VDD   ITRH  100u
xtrh  VDD VSS DTP DTN CKP CKN RANGEH ITRH TRHP TRHN costel_tx
xtrhp TRHP  TRHLP pad_package
xtrhn TRHN  TRHLN pad_package
xtrhf TRHLP TRHLN far_end

irph  VDD   IRPH  100u
xrph  VDD VSS DRP DRN CKP CKN RANGEH IRPH RPHP RPHN costel_tx
xrphp RPHP  RPHLP pad_package
xrphn RPHN  RPHLN pad_package
xrphf RPHLP RPHLN far_end

itrl  VDD   ITRL  100u
xtrl  VDD VSS DTP DTN CKP CKN RANGEL ITRL TRLP TRLN costel_tx
xtrlp TRLP  TRLLP pad_package
xtrln TRLN  TRLLN pad_package
xtrlf TRLLP TRLLN far_end

irpl  VDD   IRPL  100u
xrpl  VDD VSS DRP DRN CKP CKN RANGEL IRPL RPLP RPLN costel_tx
xrplp RPLP  RPLLP pad_package
xrpln RPLN  RPLLN pad_package
xrplf RPLLP RPLLN far_end

.include include/pad.spice
.include include/far_end.spice
.include ../cells/cmldff.spice
.include ../cells/costel_tx.spice

.end
