Costel output currents into the reference load, levels pattern, one range
* ==============================================================================
* drive.sp -- pin currents for the model's parameters
* ==============================================================================

.param range = 1
.param ui    = 200p
.param t0    = 1n
.param tstop = {t0 + 56*ui}
.csparam tstop = {tstop}

* ------------------------------------------------------------------------------
* Supply, reference and range
* ------------------------------------------------------------------------------

vss   VSS   0     0
vdd   VDD   VSS   {vdd}
vrng  RANGE VSS   {range*vdd}
iref  VDD   IREF  100u

* ------------------------------------------------------------------------------
* Data and clock, 50 ohm CML sources with 20 ps edges
* ------------------------------------------------------------------------------

.include ../patterns/levels_5g.pwl
xdin  DINP  DINN  PAT VDD cml_source swing=0.4

vckp  ckps  VSS   pulse({vdd-0.4} {vdd} {t0+ui/2-10p} 20p 20p {ui/2-20p} {ui})
vckn  ckns  VSS   pulse({vdd} {vdd-0.4} {t0+ui/2-10p} 20p 20p {ui/2-20p} {ui})
rckp  ckps  CKP   50
rckn  ckns  CKN   50

* ------------------------------------------------------------------------------
* Driver, current probes and reference load
* ------------------------------------------------------------------------------

xdut  VDD VSS DINP DINN CKP CKN RANGE IREF PINP PINN costel_tx
vsp   PINP  OUTP  0
vsn   PINN  OUTN  0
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

.control
set wr_vecnames
set wr_singlescale
save v(lp) v(ln) v(range) v(pinp) v(pinn) i(vsp) i(vsn) v(xdut.xcore.ct)
tran 2p $&tstop
wrdata drive.txt v(lp) v(ln) v(range) v(pinp) v(pinn) i(vsp) i(vsn) v(xdut.xcore.ct)
.endc

.end
