Costel far-end eye, PRBS7 at 10 Gb/s through the channel, high range
* ==============================================================================
* eye10.sp -- 10 Gb/s eye and jitter testbench
* ==============================================================================

.param ui    = 100p
.param t0    = 1n
.param tstop = {t0 + 152*ui}
.csparam tstop = {tstop}

vss   VSS   0     0
vdd   VDD   VSS   {vdd}
vrng  RANGE VSS   {vdd}
iref  VDD   IREF  100u

.include patterns/prbs7_10g.pwl
xdin  DINP  DINN  PAT VDD cml_source swing=0.4

vckp  ckps  VSS   pulse({vdd-0.4} {vdd} {t0+ui/2-10p} 20p 20p {ui/2-20p} {ui})
vckn  ckns  VSS   pulse({vdd} {vdd-0.4} {t0+ui/2-10p} 20p 20p {ui/2-20p} {ui})
rckp  ckps  CKP   50
rckn  ckns  CKN   50

xdut  VDD VSS DINP DINN CKP CKN RANGE IREF OUTP OUTN costel_tx
xpp   OUTP  LP    pad_package
xpn   OUTN  LN    pad_package
xch   LP    LN    FARP  FARN  channel
xfar  FARP  FARN  far_end

.include include/source.spice
.include include/pad.spice
.include include/channel.spice
.include include/far_end.spice
.include ../cells/cmldff.spice
.include ../cells/costel_tx.spice

* Start state of the four latches, Dn and Dp at the first bit (zero)
.ic v(xdut.xcore.xret.mqp)={vdd-0.4} v(xdut.xcore.xret.mqn)={vdd}
.ic v(xdut.xcore.dnp)={vdd-0.4}      v(xdut.xcore.dnn)={vdd}
.ic v(xdut.xcore.xdly.mqp)={vdd-0.4} v(xdut.xcore.xdly.mqn)={vdd}
.ic v(xdut.xcore.dpp)={vdd-0.4}      v(xdut.xcore.dpn)={vdd}

.control
set wr_vecnames
set wr_singlescale
save v(farp) v(farn) v(range)
tran 1p $&tstop
wrdata eye10.txt v(farp) v(farn) v(range)
.endc

.end
