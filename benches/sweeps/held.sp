Costel 1 us of held data with the clock running, then PRBS7, reference load
* ==============================================================================
* held.sp -- held data then traffic testbench
* ==============================================================================

* Length follows held.bits (python3 -m costel.sweeps patterns)
.param ui      = 200p
.param t0      = 1n
.param bits    = 6528
.param tstop   = {t0 + bits*ui}
.csparam tstop = {tstop}

* ------------------------------------------------------------------------------
* Supply, reference and range
* ------------------------------------------------------------------------------

.param range = 1

vss   VSS   0     0
vdd   VDD   VSS   {vdd}
vrng  RANGE VSS   {range*vdd}
iref  VDD   IREF  100u

* ------------------------------------------------------------------------------
* Data (5000 ones, then PRBS7) and clock
* ------------------------------------------------------------------------------

.include held_5g.pwl
xdin  DINP  DINN  PAT VDD cml_source swing=0.4

vckp  ckps  VSS   pulse({vdd-0.4} {vdd} {t0+ui/2-10p} 20p 20p {ui/2-20p} {ui})
vckn  ckns  VSS   pulse({vdd} {vdd-0.4} {t0+ui/2-10p} 20p 20p {ui/2-20p} {ui})
rckp  ckps  CKP   50
rckn  ckns  CKN   50

* ------------------------------------------------------------------------------
* Driver and reference load
* ------------------------------------------------------------------------------

xdut  VDD VSS DINP DINN CKP CKN RANGE IREF OUTP OUTN costel_tx
xpp   OUTP  LP    pad_package
xpn   OUTN  LN    pad_package
xfar  LP    LN    far_end

.include ../include/source.spice
.include ../include/pad.spice
.include ../include/far_end.spice
.include ../include/latches.spice
.include ../../cells/cmldff.spice
.include ../../cells/costel_tx.spice

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* A 5 ps step limit, as in range_step.sp, to keep the 1.3 us run near 35 minutes
.control
set wr_vecnames
set wr_singlescale
save v(lp) v(ln) v(xdut.vtrim) v(xdut.vlpf) v(xdut.vlnf)
tran 5p $&tstop
let vtrim = v(xdut.vtrim)
let vlpf  = v(xdut.vlpf)
let vlnf  = v(xdut.vlnf)
wrdata held.txt v(lp) v(ln) vtrim vlpf vlnf
.endc

.end
