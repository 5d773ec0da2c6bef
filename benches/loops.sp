Costel loop gains of the common-mode and limit-level servos
* ==============================================================================
* loops.sp -- broken-loop AC testbench of the three servo loops
* ==============================================================================

.param range = 1

vss   VSS   0     0
vdd   VDD   VSS   {vdd}
vrng  RANGE VSS   {range*vdd}
iref  VDD   IREF  100u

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
xcmtp VDD VDD VDD VDD VDD VDD VDD VSS DINP DINN CKP CKN RANGE IREF cmtp_op cmtp_on
+ cmtp_r cmtp_d cmtp_vlpf cmtp_vlpf cmtp_vlnf cmtp_vlnf costel_core
xcmtppp cmtp_op cmtp_lp pad_package
xcmtppn cmtp_on cmtp_ln pad_package
xcmtpfar cmtp_lp cmtp_ln far_end
lcmtp   cmtp_r cmtp_d 1G
ccmtp   cmtp_d cmtp_s 1
vcmtp   cmtp_s VSS  dc 0 ac 1
xcmtpw  cmtp_r VSS  cparasitic c=120f

* Common-mode loop, held repeat, pads and package
xcmrp VDD VDD VDD VDD VDD VDD VDD VSS DINP DINN CKP CKN RANGE IREF cmrp_op cmrp_on
+ cmrp_r cmrp_d cmrp_vlpf cmrp_vlpf cmrp_vlnf cmrp_vlnf costel_core
xcmrppp cmrp_op cmrp_lp pad_package
xcmrppn cmrp_on cmrp_ln pad_package
xcmrpfar cmrp_lp cmrp_ln far_end
lcmrp   cmrp_r cmrp_d 1G
ccmrp   cmrp_d cmrp_s 1
vcmrp   cmrp_s VSS  dc 0 ac 1
xcmrpw  cmrp_r VSS  cparasitic c=120f

* Common-mode loop, held transition, pads, package and channel
xcmtc VDD VDD VDD VDD VDD VDD VDD VSS DINP DINN CKP CKN RANGE IREF cmtc_op cmtc_on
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
xcmrc VDD VDD VDD VDD VDD VDD VDD VSS DINP DINN CKP CKN RANGE IREF cmrc_op cmrc_on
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
xemp VDD VDD VDD VDD VDD VDD VDD VSS DINP DINN CKP CKN RANGE IREF emp_op emp_on
+ emp_vtrim emp_vtrim emp_r emp_d emp_vlnf emp_vlnf costel_core
xemppp emp_op emp_lp pad_package
xemppn emp_on emp_ln pad_package
xempfar emp_lp emp_ln far_end
lemp   emp_r emp_d 1G
cemp   emp_d emp_s 1
vemp   emp_s VSS  dc 0 ac 1
xempw  emp_r VSS  cparasitic c=60f

* NMOS limit-level loop, held transition, pads and package
xemn VDD VDD VDD VDD VDD VDD VDD VSS DINP DINN CKP CKN RANGE IREF emn_op emn_on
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
* Held states: Dn one in every case, Dp zero for a transition, one for a repeat
* ------------------------------------------------------------------------------

.nodeset v(xcmtp.xret.mqp)={vdd} v(xcmtp.xret.mqn)={vdd-0.4} v(xcmtp.dnp)={vdd} v(xcmtp.dnn)={vdd-0.4}
.nodeset v(xcmtp.xdly.mqp)={vdd} v(xcmtp.xdly.mqn)={vdd-0.4} v(xcmtp.dpp)={vdd-0.4} v(xcmtp.dpn)={vdd}
.nodeset v(xcmrp.xret.mqp)={vdd} v(xcmrp.xret.mqn)={vdd-0.4} v(xcmrp.dnp)={vdd} v(xcmrp.dnn)={vdd-0.4}
.nodeset v(xcmrp.xdly.mqp)={vdd} v(xcmrp.xdly.mqn)={vdd-0.4} v(xcmrp.dpp)={vdd} v(xcmrp.dpn)={vdd-0.4}
.nodeset v(xcmtc.xret.mqp)={vdd} v(xcmtc.xret.mqn)={vdd-0.4} v(xcmtc.dnp)={vdd} v(xcmtc.dnn)={vdd-0.4}
.nodeset v(xcmtc.xdly.mqp)={vdd} v(xcmtc.xdly.mqn)={vdd-0.4} v(xcmtc.dpp)={vdd-0.4} v(xcmtc.dpn)={vdd}
.nodeset v(xcmrc.xret.mqp)={vdd} v(xcmrc.xret.mqn)={vdd-0.4} v(xcmrc.dnp)={vdd} v(xcmrc.dnn)={vdd-0.4}
.nodeset v(xcmrc.xdly.mqp)={vdd} v(xcmrc.xdly.mqn)={vdd-0.4} v(xcmrc.dpp)={vdd} v(xcmrc.dpn)={vdd-0.4}
.nodeset v(xemp.xret.mqp)={vdd} v(xemp.xret.mqn)={vdd-0.4} v(xemp.dnp)={vdd} v(xemp.dnn)={vdd-0.4}
.nodeset v(xemp.xdly.mqp)={vdd} v(xemp.xdly.mqn)={vdd-0.4} v(xemp.dpp)={vdd-0.4} v(xemp.dpn)={vdd}
.nodeset v(xemn.xret.mqp)={vdd} v(xemn.xret.mqn)={vdd-0.4} v(xemn.dnp)={vdd} v(xemn.dnn)={vdd-0.4}
.nodeset v(xemn.xdly.mqp)={vdd} v(xemn.xdly.mqn)={vdd-0.4} v(xemn.dpp)={vdd-0.4} v(xemn.dpn)={vdd}

* ------------------------------------------------------------------------------
* Both ranges
* ------------------------------------------------------------------------------

.control
set wr_vecnames
set wr_singlescale
foreach range 1 0
  alterparam range=$range
  reset
  op
  let cmtp_dnp = v(xcmtp.dnp)
  let cmtp_dnn = v(xcmtp.dnn)
  let cmtp_dpp = v(xcmtp.dpp)
  let cmtp_dpn = v(xcmtp.dpn)
  let cmrp_dnp = v(xcmrp.dnp)
  let cmrp_dnn = v(xcmrp.dnn)
  let cmrp_dpp = v(xcmrp.dpp)
  let cmrp_dpn = v(xcmrp.dpn)
  let cmtc_dnp = v(xcmtc.dnp)
  let cmtc_dnn = v(xcmtc.dnn)
  let cmtc_dpp = v(xcmtc.dpp)
  let cmtc_dpn = v(xcmtc.dpn)
  let cmrc_dnp = v(xcmrc.dnp)
  let cmrc_dnn = v(xcmrc.dnn)
  let cmrc_dpp = v(xcmrc.dpp)
  let cmrc_dpn = v(xcmrc.dpn)
  let emp_dnp = v(xemp.dnp)
  let emp_dnn = v(xemp.dnn)
  let emp_dpp = v(xemp.dpp)
  let emp_dpn = v(xemp.dpn)
  let emn_dnp = v(xemn.dnp)
  let emn_dnn = v(xemn.dnn)
  let emn_dpp = v(xemn.dpp)
  let emn_dpn = v(xemn.dpn)
  wrdata loops_op_range$range.txt cmtp_dnp cmtp_dnn cmtp_dpp cmtp_dpn cmrp_dnp cmrp_dnn cmrp_dpp cmrp_dpn cmtc_dnp cmtc_dnn cmtc_dpp cmtc_dpn cmrc_dnp cmrc_dnn cmrc_dpp cmrc_dpn emp_dnp emp_dnn emp_dpp emp_dpn emn_dnp emn_dnn emn_dpp emn_dpn
  ac dec 20 1k 10G
  let cmtp_d_re = real(v(cmtp_d))
  let cmtp_d_im = imag(v(cmtp_d))
  let cmtp_r_re = real(v(cmtp_r))
  let cmtp_r_im = imag(v(cmtp_r))
  let cmrp_d_re = real(v(cmrp_d))
  let cmrp_d_im = imag(v(cmrp_d))
  let cmrp_r_re = real(v(cmrp_r))
  let cmrp_r_im = imag(v(cmrp_r))
  let cmtc_d_re = real(v(cmtc_d))
  let cmtc_d_im = imag(v(cmtc_d))
  let cmtc_r_re = real(v(cmtc_r))
  let cmtc_r_im = imag(v(cmtc_r))
  let cmrc_d_re = real(v(cmrc_d))
  let cmrc_d_im = imag(v(cmrc_d))
  let cmrc_r_re = real(v(cmrc_r))
  let cmrc_r_im = imag(v(cmrc_r))
  let emp_d_re = real(v(emp_d))
  let emp_d_im = imag(v(emp_d))
  let emp_r_re = real(v(emp_r))
  let emp_r_im = imag(v(emp_r))
  let emn_d_re = real(v(emn_d))
  let emn_d_im = imag(v(emn_d))
  let emn_r_re = real(v(emn_r))
  let emn_r_im = imag(v(emn_r))
  wrdata loops_ac_range$range.txt cmtp_d_re cmtp_d_im cmtp_r_re cmtp_r_im cmrp_d_re cmrp_d_im cmrp_r_re cmrp_r_im cmtc_d_re cmtc_d_im cmtc_r_re cmtc_r_im cmrc_d_re cmrc_d_im cmrc_r_re cmrc_r_im emp_d_re emp_d_im emp_r_re emp_r_im emn_d_re emn_d_im emn_r_re emn_r_im
end
.endc

.end
