Costel loop gains of the common-mode and limit-level servos
* ==============================================================================
* loops.sp -- broken-loop AC testbench of the three servo loops
* ==============================================================================
* benches/loops.py runs this circuit twice a range: a short transient whose clock
* edges load the held states, then an .op and .ac seeded with every node of its
* last point.  Every source ends at its t = 0 value, so the .op sees the same
* static inputs.

.param range = 1

vss   VSS   0     0
vdd   VDD   VSS   {vdd}
vrng  RANGE VSS   {range*vdd}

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
* One driver a case, each with one loop broken at its OTA output
* ------------------------------------------------------------------------------
* The break is a 1 GH inductor (a DC short) and the far side is driven from an
* AC source through 1 F.  The common-mode loop breaks at the cmota output, so
* its side keeps a copy of the VTRIM gate load.  The limit-level loops break at
* the replica follower's gate, so the whole line stays on the OTA output and
* only a copy of that one gate is added.


* Common-mode loop, held transition, pads and package
icmtp   VDD cmtp_iref 100u
xcmtp VDD VDD VDD VDD VDD VDD VDD VSS DTP DTN CKP CKN RANGE cmtp_iref cmtp_op cmtp_on
+ cmtp_r cmtp_d cmtp_vlpf cmtp_vlpf cmtp_vlnf cmtp_vlnf costel_core
xcmtppp cmtp_op cmtp_lp pad_package
xcmtppn cmtp_on cmtp_ln pad_package
xcmtpfar cmtp_lp cmtp_ln far_end
lcmtp   cmtp_r cmtp_d 1G
ccmtp   cmtp_d cmtp_s 1
vcmtp   cmtp_s VSS  dc 0 ac 1
xcmtpw  cmtp_r VSS  cparasitic c=120f

* Common-mode loop, held repeat, pads and package
icmrp   VDD cmrp_iref 100u
xcmrp VDD VDD VDD VDD VDD VDD VDD VSS DRP DRN CKP CKN RANGE cmrp_iref cmrp_op cmrp_on
+ cmrp_r cmrp_d cmrp_vlpf cmrp_vlpf cmrp_vlnf cmrp_vlnf costel_core
xcmrppp cmrp_op cmrp_lp pad_package
xcmrppn cmrp_on cmrp_ln pad_package
xcmrpfar cmrp_lp cmrp_ln far_end
lcmrp   cmrp_r cmrp_d 1G
ccmrp   cmrp_d cmrp_s 1
vcmrp   cmrp_s VSS  dc 0 ac 1
xcmrpw  cmrp_r VSS  cparasitic c=120f

* Common-mode loop, held transition, pads, package and channel
icmtc   VDD cmtc_iref 100u
xcmtc VDD VDD VDD VDD VDD VDD VDD VSS DTP DTN CKP CKN RANGE cmtc_iref cmtc_op cmtc_on
+ cmtc_r cmtc_d cmtc_vlpf cmtc_vlpf cmtc_vlnf cmtc_vlnf costel_core
xcmtcpp cmtc_op cmtc_lp pad_package
xcmtcpn cmtc_on cmtc_ln pad_package
xcmtcch cmtc_lp cmtc_ln cmtc_fp cmtc_fn channel
xcmtcfar cmtc_fp cmtc_fn far_end
lcmtc   cmtc_r cmtc_d 1G
ccmtc   cmtc_d cmtc_s 1
vcmtc   cmtc_s VSS  dc 0 ac 1
xcmtcw  cmtc_r VSS  cparasitic c=120f

* Common-mode loop, held repeat, pads, package and channel
icmrc   VDD cmrc_iref 100u
xcmrc VDD VDD VDD VDD VDD VDD VDD VSS DRP DRN CKP CKN RANGE cmrc_iref cmrc_op cmrc_on
+ cmrc_r cmrc_d cmrc_vlpf cmrc_vlpf cmrc_vlnf cmrc_vlnf costel_core
xcmrcpp cmrc_op cmrc_lp pad_package
xcmrcpn cmrc_on cmrc_ln pad_package
xcmrcch cmrc_lp cmrc_ln cmrc_fp cmrc_fn channel
xcmrcfar cmrc_fp cmrc_fn far_end
lcmrc   cmrc_r cmrc_d 1G
ccmrc   cmrc_d cmrc_s 1
vcmrc   cmrc_s VSS  dc 0 ac 1
xcmrcw  cmrc_r VSS  cparasitic c=120f

* PMOS limit-level loop, held transition, pads and package
iemp   VDD emp_iref 100u
xemp VDD VDD VDD VDD VDD VDD VDD VSS DTP DTN CKP CKN RANGE emp_iref emp_op emp_on
+ emp_vtrim emp_vtrim emp_r emp_d emp_vlnf emp_vlnf costel_core
xemppp emp_op emp_lp pad_package
xemppn emp_on emp_ln pad_package
xempfar emp_lp emp_ln far_end
lemp   emp_r emp_d 1G
cemp   emp_d emp_s 1
vemp   emp_s VSS  dc 0 ac 1
xempw  emp_r VSS  cparasitic c=60f

* NMOS limit-level loop, held transition, pads and package
iemn   VDD emn_iref 100u
xemn VDD VDD VDD VDD VDD VDD VDD VSS DTP DTN CKP CKN RANGE emn_iref emn_op emn_on
+ emn_vtrim emn_vtrim emn_vlpf emn_vlpf emn_r emn_d costel_core
xemnpp emn_op emn_lp pad_package
xemnpn emn_on emn_ln pad_package
xemnfar emn_lp emn_ln far_end
lemn   emn_r emn_d 1G
cemn   emn_d emn_s 1
vemn   emn_s VSS  dc 0 ac 1
xemnw  emn_r VSS  cparasitic c=60f

.include include/pad.spice
.include include/channel.spice
.include include/far_end.spice
.include ../cells/cmldff.spice
.include ../cells/costel_tx.spice

.end
