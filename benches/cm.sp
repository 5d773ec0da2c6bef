Costel output common mode in both held data states, both ranges
* ==============================================================================
* cm.sp -- held-state common-mode testbench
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
* One driver a held state, each into pads, package and 100 ohm
* ------------------------------------------------------------------------------

xtr   VDD VSS DINP DINN CKP CKN RANGE IREF TRP TRN costel_tx
xtpp  TRP   TLP   pad_package
xtpn  TRN   TLN   pad_package
xtfar TLP   TLN   far_end

xrp   VDD VSS DINP DINN CKP CKN RANGE IREF RPP RPN costel_tx
xrpp  RPP   RLP   pad_package
xrpn  RPN   RLN   pad_package
xrfar RLP   RLN   far_end

.include include/pad.spice
.include include/far_end.spice
.include ../cells/cmldff.spice
.include ../cells/costel_tx.spice

* Held transition: Dn one, Dp zero.  Held repeat: both one.  The clock is low,
* so both slaves hold what these set and both masters follow their inputs.
.nodeset v(xtr.xcore.xret.mqp)={vdd}   v(xtr.xcore.xret.mqn)={vdd-0.4}
.nodeset v(xtr.xcore.dnp)={vdd}        v(xtr.xcore.dnn)={vdd-0.4}
.nodeset v(xtr.xcore.xdly.mqp)={vdd}   v(xtr.xcore.xdly.mqn)={vdd-0.4}
.nodeset v(xtr.xcore.dpp)={vdd-0.4}    v(xtr.xcore.dpn)={vdd}
.nodeset v(xrp.xcore.xret.mqp)={vdd}   v(xrp.xcore.xret.mqn)={vdd-0.4}
.nodeset v(xrp.xcore.dnp)={vdd}        v(xrp.xcore.dnn)={vdd-0.4}
.nodeset v(xrp.xcore.xdly.mqp)={vdd}   v(xrp.xcore.xdly.mqn)={vdd-0.4}
.nodeset v(xrp.xcore.dpp)={vdd}        v(xrp.xcore.dpn)={vdd-0.4}

* ------------------------------------------------------------------------------
* Operating points
* ------------------------------------------------------------------------------

.control
set wr_vecnames
foreach range 1 0
  alterparam range=$range
  reset
  op
  let tr_outp = v(trp)
  let tr_outn = v(trn)
  let tr_dnp  = v(xtr.xcore.dnp)
  let tr_dnn  = v(xtr.xcore.dnn)
  let tr_dpp  = v(xtr.xcore.dpp)
  let tr_dpn  = v(xtr.xcore.dpn)
  let rp_outp = v(rpp)
  let rp_outn = v(rpn)
  let rp_dnp  = v(xrp.xcore.dnp)
  let rp_dnn  = v(xrp.xcore.dnn)
  let rp_dpp  = v(xrp.xcore.dpp)
  let rp_dpn  = v(xrp.xcore.dpn)
  wrdata cm_range$range.txt tr_outp tr_outn tr_dnp tr_dnn tr_dpp tr_dpn rp_outp rp_outn rp_dnp rp_dnn rp_dpp rp_dpn
end
.endc

.end
