Costel output common mode in both held data states, both ranges
* ==============================================================================
* cm.sp -- held-state common-mode testbench
* ==============================================================================

.param range = 1

vss   VSS   0     0
vdd   VDD   VSS   {vdd}
vrng  RANGE VSS   {range*vdd}
irtr  VDD   IRTR  100u
irrp  VDD   IRRP  100u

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

xtr   VDD VSS DINP DINN CKP CKN RANGE IRTR TRP TRN costel_tx
xtpp  TRP   TLP   pad_package
xtpn  TRN   TLN   pad_package
xtfar TLP   TLN   far_end

xrp   VDD VSS DINP DINN CKP CKN RANGE IRRP RPP RPN costel_tx
xrpp  RPP   RLP   pad_package
xrpn  RPN   RLN   pad_package
xrfar RLP   RLN   far_end

.include include/pad.spice
.include include/far_end.spice
.include ../cells/cmldff.spice
.include ../cells/costel_tx.spice

* Held transition: Dn one, Dp zero.  Held repeat: both one.  The clock is low,
* so both slaves hold what these set and both masters follow their inputs.
* An .op with .nodeset alone lands on either latch state, so each case is the
* initial point of a transient, solved with the latch outputs held by .ic, and
* is read 3 ns after they are let go (the last row of each file).  Only the
* low output of each latch is clamped: clamping both sides left the starting
* point unsolvable in some mismatch samples, and ngspice then drops the .ic.
.ic      v(xtr.xcore.xret.mqn)={vdd-0.4}  v(xtr.xcore.dnn)={vdd-0.4}
.ic      v(xtr.xcore.xdly.mqn)={vdd-0.4}  v(xtr.xcore.dpp)={vdd-0.4}
.ic      v(xrp.xcore.xret.mqn)={vdd-0.4}  v(xrp.xcore.dnn)={vdd-0.4}
.ic      v(xrp.xcore.xdly.mqn)={vdd-0.4}  v(xrp.xcore.dpn)={vdd-0.4}

* Rails, leg gates and source nodes of each state, so that Newton starts near it
.nodeset v(xtr.xcore.d)={vdd} v(xtr.xcore.db)=0 v(xtr.xcore.p)=0 v(xtr.xcore.pb)={vdd}
.nodeset v(xtr.xcore.gpa)=0 v(xtr.xcore.gpb)={vdd} v(xtr.xcore.gna)=0 v(xtr.xcore.gnb)={vdd}
.nodeset v(xtr.xcore.xout.top)=0.82 v(xtr.xcore.xout.bot)=0.42 v(xtr.xcore.ct)={vdd/2}
.nodeset v(xrp.xcore.d)={vdd} v(xrp.xcore.db)=0 v(xrp.xcore.p)={vdd} v(xrp.xcore.pb)=0
.nodeset v(xrp.xcore.gpa)=0.43 v(xrp.xcore.gpb)={vdd} v(xrp.xcore.gna)=0 v(xrp.xcore.gnb)=0.70
.nodeset v(xrp.xcore.xout.top)=1.05 v(xrp.xcore.xout.bot)=0.11 v(xrp.xcore.ct)={vdd/2}
.nodeset v(xtr.vtrim)=0.58 v(xtr.vlpf)=0.97 v(xtr.vlnf)=0.16
.nodeset v(xrp.vtrim)=0.58 v(xrp.vlpf)=0.97 v(xrp.vlnf)=0.16

* ------------------------------------------------------------------------------
* Held points
* ------------------------------------------------------------------------------

.control
set wr_vecnames
set wr_singlescale
foreach range 1 0
  alterparam range=$range
  reset
  save v(trp) v(trn) v(rpp) v(rpn) v(xtr.xcore.dnp) v(xtr.xcore.dnn) v(xtr.xcore.dpp) v(xtr.xcore.dpn) v(xrp.xcore.dnp) v(xrp.xcore.dnn) v(xrp.xcore.dpp) v(xrp.xcore.dpn)
  tran 10p 3n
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
  wrdata cm_range$range tr_outp tr_outn tr_dnp tr_dnn tr_dpp tr_dpn rp_outp rp_outn rp_dnp rp_dnn rp_dpp rp_dpn
end
.endc

.end
