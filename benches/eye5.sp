Costel far-end eye, PRBS7 at 5 Gb/s through the channel, high range
* ==============================================================================
* eye5.sp -- 5 Gb/s eye, jitter, power and common-mode testbench
* ==============================================================================

.param ui    = 200p
.param t0    = 1n
.param tstop = {t0 + 152*ui}
.csparam tstop = {tstop}
.csparam tfrom = {t0 + 16*ui}
.csparam vsupply = {vdd}

* ------------------------------------------------------------------------------
* Supplies, one a block group, reference and range
* ------------------------------------------------------------------------------

vss   VSS   0     0
vdd   VDD   VSS   {vdd}
vout  vddo  VSS   {vdd}
vleg  vddl  VSS   {vdd}
vpre  vddp  VSS   {vdd}
vcml  vddc  VSS   {vdd}
vemr  vdde  VSS   {vdd}
vcmo  vddm  VSS   {vdd}
vbia  vddb  VSS   {vdd}
vrng  RANGE VSS   {vdd}
iref  vddi  IREF  100u
viref vddi  VSS   {vdd}

* ------------------------------------------------------------------------------
* Data and clock
* ------------------------------------------------------------------------------

.include patterns/prbs7_5g.pwl
xdin  DINP  DINN  PAT VDD cml_source swing=0.4

vckp  ckps  VSS   pulse({vdd-0.4} {vdd} {t0+ui/2-10p} 20p 20p {ui/2-20p} {ui})
vckn  ckns  VSS   pulse({vdd} {vdd-0.4} {t0+ui/2-10p} 20p 20p {ui/2-20p} {ui})
rckp  ckps  CKP   50
rckn  ckns  CKN   50

* ------------------------------------------------------------------------------
* Driver, pads, package, channel and far end
* ------------------------------------------------------------------------------

xdut  vddo vddl vddp vddc vdde vddm vddb VSS DINP DINN CKP CKN RANGE IREF OUTP OUTN
+     vtrim vtrim vlpf vlpf vlnf vlnf costel_core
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
.ic v(xdut.xret.mqp)={vdd-0.4} v(xdut.xret.mqn)={vdd}
.ic v(xdut.dnp)={vdd-0.4}      v(xdut.dnn)={vdd}
.ic v(xdut.xdly.mqp)={vdd-0.4} v(xdut.xdly.mqn)={vdd}
.ic v(xdut.dpp)={vdd-0.4}      v(xdut.dpn)={vdd}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set wr_vecnames
set wr_singlescale
save v(farp) v(farn) v(outp) v(outn) v(range) i(vout) i(vleg) i(vpre) i(vcml) i(vemr) i(vcmo) i(vbia) i(viref)
* The print step is also ngspice's largest step. 2 ps was chosen against
* 1 and 5 ps in doc/notes/transient-step.md.
tran 2p $&tstop
wrdata eye5.txt v(farp) v(farn) v(outp) v(outn) v(range)

* Supply current of each group, mA, averaged over the PRBS7 part
meas tran iout avg i(vout) from=$&tfrom to=$&tstop
meas tran ileg avg i(vleg) from=$&tfrom to=$&tstop
meas tran ipre avg i(vpre) from=$&tfrom to=$&tstop
meas tran icml avg i(vcml) from=$&tfrom to=$&tstop
meas tran iemr avg i(vemr) from=$&tfrom to=$&tstop
meas tran icmo avg i(vcmo) from=$&tfrom to=$&tstop
meas tran ibia avg i(vbia) from=$&tfrom to=$&tstop
meas tran iref avg i(viref) from=$&tfrom to=$&tstop
let i_out_ma    = -iout*1e3
let i_legdrv_ma = -ileg*1e3
let i_predrv_ma = -ipre*1e3
let i_cml_ma    = -icml*1e3
let i_emref_ma  = -iemr*1e3
let i_cmota_ma  = -icmo*1e3
let i_bias_ma   = -ibia*1e3
let i_iref_ma   = -iref*1e3
let i_total_ma  = i_out_ma + i_legdrv_ma + i_predrv_ma + i_cml_ma + i_emref_ma + i_cmota_ma + i_bias_ma + i_iref_ma
let power_mw    = i_total_ma*vsupply
print i_out_ma i_legdrv_ma i_predrv_ma i_cml_ma i_emref_ma i_cmota_ma i_bias_ma i_iref_ma i_total_ma
print power_mw
rusage totiter traniter trantime
.endc

.end
