Costel RANGE steps during PRBS7 traffic at 5 Gb/s into the reference load
* ==============================================================================
* range_step.sp -- RANGE change in traffic testbench
* ==============================================================================

* Length and step times follow range_step.bits (python3 -m costel.sweeps patterns)
.param ui      = 200p
.param t0      = 1n
.param bits    = 5354
.param period  = 127
.param tdown   = {t0 + (16 + 2*period)*ui}
.param tup     = {tdown + 20*period*ui}
.param tstop   = {t0 + bits*ui}
.csparam tstop = {tstop}

* ------------------------------------------------------------------------------
* Supply, reference and range
* ------------------------------------------------------------------------------

vss   VSS   0     0
vdd   VDD   VSS   {vdd}
vrng  RANGE VSS   pwl(0 {vdd} {tdown} {vdd} {tdown+100p} 0 {tup} 0 {tup+100p} {vdd})
iref  VDD   IREF  100u

* ------------------------------------------------------------------------------
* Data and clock
* ------------------------------------------------------------------------------

.include range_step_5g.pwl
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

* A 5 ps step limit in place of the 1 ps of levels: on levels it moved the
* swing by 0.2% and halves the run time of this 1 us transient.
.control
set wr_vecnames
set wr_singlescale
save v(lp) v(ln) v(range) v(xdut.vtrim) v(xdut.vlpf) v(xdut.vlnf)
tran 5p $&tstop
let vtrim = v(xdut.vtrim)
let vlpf  = v(xdut.vlpf)
let vlnf  = v(xdut.vlnf)
wrdata range_step.txt v(lp) v(ln) v(range) vtrim vlpf vlnf
.endc

.end
