Costel loop gains of the common-mode and limit-level servos
* ==============================================================================
* loops.sp -- broken-loop AC testbench of the three servo loops
* ==============================================================================
* benches/loops.py runs this circuit twice a range: a short transient from the
* held latch states, whose last point becomes the .nodeset of an .op and .ac.

.param range = 1

vss   VSS   0     0
vdd   VDD   VSS   {vdd}
vrng  RANGE VSS   {range*vdd}

* ------------------------------------------------------------------------------
* Static data (one) and clock (low), 50 ohm
* ------------------------------------------------------------------------------

vdp   dps   VSS   {vdd}
vdn   dns   VSS   {vdd-0.4}
rdp   dps   DINP  50
rdn   dns   DINN  50
vckp  ckps  VSS   {vdd-0.4}
vckn  ckns  VSS   {vdd}
rckp  ckps  CKP   50
rckn  ckns  CKN   50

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
xcmtp VDD VDD VDD VDD VDD VDD VDD VSS DINP DINN CKP CKN RANGE cmtp_iref cmtp_op cmtp_on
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
xcmrp VDD VDD VDD VDD VDD VDD VDD VSS DINP DINN CKP CKN RANGE cmrp_iref cmrp_op cmrp_on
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
xcmtc VDD VDD VDD VDD VDD VDD VDD VSS DINP DINN CKP CKN RANGE cmtc_iref cmtc_op cmtc_on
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
xcmrc VDD VDD VDD VDD VDD VDD VDD VSS DINP DINN CKP CKN RANGE cmrc_iref cmrc_op cmrc_on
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
xemp VDD VDD VDD VDD VDD VDD VDD VSS DINP DINN CKP CKN RANGE emp_iref emp_op emp_on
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
xemn VDD VDD VDD VDD VDD VDD VDD VSS DINP DINN CKP CKN RANGE emn_iref emn_op emn_on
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

* ------------------------------------------------------------------------------
* Held states: Dn one in every case, Dp zero for a transition, one for a repeat.
* The latch outputs are .ic of the first run only.
* ------------------------------------------------------------------------------

.ic v(xcmtp.xret.mqp)={vdd} v(xcmtp.xret.mqn)={vdd-0.4} v(xcmtp.dnp)={vdd} v(xcmtp.dnn)={vdd-0.4}
.ic v(xcmtp.xdly.mqp)={vdd} v(xcmtp.xdly.mqn)={vdd-0.4} v(xcmtp.dpp)={vdd-0.4} v(xcmtp.dpn)={vdd}
.ic v(xcmrp.xret.mqp)={vdd} v(xcmrp.xret.mqn)={vdd-0.4} v(xcmrp.dnp)={vdd} v(xcmrp.dnn)={vdd-0.4}
.ic v(xcmrp.xdly.mqp)={vdd} v(xcmrp.xdly.mqn)={vdd-0.4} v(xcmrp.dpp)={vdd} v(xcmrp.dpn)={vdd-0.4}
.ic v(xcmtc.xret.mqp)={vdd} v(xcmtc.xret.mqn)={vdd-0.4} v(xcmtc.dnp)={vdd} v(xcmtc.dnn)={vdd-0.4}
.ic v(xcmtc.xdly.mqp)={vdd} v(xcmtc.xdly.mqn)={vdd-0.4} v(xcmtc.dpp)={vdd-0.4} v(xcmtc.dpn)={vdd}
.ic v(xcmrc.xret.mqp)={vdd} v(xcmrc.xret.mqn)={vdd-0.4} v(xcmrc.dnp)={vdd} v(xcmrc.dnn)={vdd-0.4}
.ic v(xcmrc.xdly.mqp)={vdd} v(xcmrc.xdly.mqn)={vdd-0.4} v(xcmrc.dpp)={vdd} v(xcmrc.dpn)={vdd-0.4}
.ic v(xemp.xret.mqp)={vdd} v(xemp.xret.mqn)={vdd-0.4} v(xemp.dnp)={vdd} v(xemp.dnn)={vdd-0.4}
.ic v(xemp.xdly.mqp)={vdd} v(xemp.xdly.mqn)={vdd-0.4} v(xemp.dpp)={vdd-0.4} v(xemp.dpn)={vdd}
.ic v(xemn.xret.mqp)={vdd} v(xemn.xret.mqn)={vdd-0.4} v(xemn.dnp)={vdd} v(xemn.dnn)={vdd-0.4}
.ic v(xemn.xdly.mqp)={vdd} v(xemn.xdly.mqn)={vdd-0.4} v(xemn.dpp)={vdd-0.4} v(xemn.dpn)={vdd}

* Rails, leg gates, source nodes and servo lines near each state
.nodeset v(xcmtp.d)={vdd} v(xcmtp.db)=0 v(xcmtp.p)=0 v(xcmtp.pb)={vdd}
.nodeset v(xcmtp.gpa)=0 v(xcmtp.gpb)={vdd} v(xcmtp.gna)=0 v(xcmtp.gnb)={vdd}
.nodeset v(xcmtp.xout.top)=0.82 v(xcmtp.xout.bot)=0.42 v(xcmtp.ct)={vdd/2}
.nodeset v(cmtp_d)=0.58 v(cmtp_r)=0.58
.nodeset v(xcmrp.d)={vdd} v(xcmrp.db)=0 v(xcmrp.p)={vdd} v(xcmrp.pb)=0
.nodeset v(xcmrp.gpa)=0.43 v(xcmrp.gpb)={vdd} v(xcmrp.gna)=0 v(xcmrp.gnb)=0.70
.nodeset v(xcmrp.xout.top)=1.05 v(xcmrp.xout.bot)=0.11 v(xcmrp.ct)={vdd/2}
.nodeset v(cmrp_d)=0.58 v(cmrp_r)=0.58
.nodeset v(xcmtc.d)={vdd} v(xcmtc.db)=0 v(xcmtc.p)=0 v(xcmtc.pb)={vdd}
.nodeset v(xcmtc.gpa)=0 v(xcmtc.gpb)={vdd} v(xcmtc.gna)=0 v(xcmtc.gnb)={vdd}
.nodeset v(xcmtc.xout.top)=0.82 v(xcmtc.xout.bot)=0.42 v(xcmtc.ct)={vdd/2}
.nodeset v(cmtc_d)=0.58 v(cmtc_r)=0.58
.nodeset v(xcmrc.d)={vdd} v(xcmrc.db)=0 v(xcmrc.p)={vdd} v(xcmrc.pb)=0
.nodeset v(xcmrc.gpa)=0.43 v(xcmrc.gpb)={vdd} v(xcmrc.gna)=0 v(xcmrc.gnb)=0.70
.nodeset v(xcmrc.xout.top)=1.05 v(xcmrc.xout.bot)=0.11 v(xcmrc.ct)={vdd/2}
.nodeset v(cmrc_d)=0.58 v(cmrc_r)=0.58
.nodeset v(xemp.d)={vdd} v(xemp.db)=0 v(xemp.p)=0 v(xemp.pb)={vdd}
.nodeset v(xemp.gpa)=0 v(xemp.gpb)={vdd} v(xemp.gna)=0 v(xemp.gnb)={vdd}
.nodeset v(xemp.xout.top)=0.82 v(xemp.xout.bot)=0.42 v(xemp.ct)={vdd/2}
.nodeset v(emp_d)=0.97 v(emp_r)=0.97
.nodeset v(xemn.d)={vdd} v(xemn.db)=0 v(xemn.p)=0 v(xemn.pb)={vdd}
.nodeset v(xemn.gpa)=0 v(xemn.gpb)={vdd} v(xemn.gna)=0 v(xemn.gnb)={vdd}
.nodeset v(xemn.xout.top)=0.82 v(xemn.xout.bot)=0.42 v(xemn.ct)={vdd/2}
.nodeset v(emn_d)=0.16 v(emn_r)=0.16


.end
