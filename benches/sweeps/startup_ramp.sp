Costel power-up with a 100 ns supply ramp, both ranges
* ==============================================================================
* startup_ramp.sp -- slow supply ramp start-up testbench
* ==============================================================================

.param range = 1
.param tramp = 100n
.param tstop = 1.6u
.csparam tstop = {tstop}

* ------------------------------------------------------------------------------
* Supply ramp, reference and range
* ------------------------------------------------------------------------------

vss   VSS   0     0
vdd   VDD   VSS   pwl(0 0 {tramp} {vdd})
brng  RANGE VSS   v = {range}*v(VDD)
iref  VDD   IREF  100u

* ------------------------------------------------------------------------------
* Static data (one); the clock rises at 105, 106 and 107 ns, after VDD is up
* ------------------------------------------------------------------------------

vone  one   VSS   1
xdin  DINP  DINN  one VDD cml_source swing=0.4
vckpat ckpat VSS  pwl(0 0 105n 0 105.02n 1 105.5n 1 105.52n 0 106n 0 106.02n 1 106.5n 1 106.52n 0
+                     107n 0 107.02n 1 107.5n 1 107.52n 0)
xck   CKP   CKN   ckpat VDD cml_source swing=0.4

* ------------------------------------------------------------------------------
* Driver into pads, package and 100 ohm
* ------------------------------------------------------------------------------

xdut  VDD VSS DINP DINN CKP CKN RANGE IREF OUTP OUTN costel_tx
xpp   OUTP  LP    pad_package
xpn   OUTN  LN    pad_package
xfar  LP    LN    far_end

.include ../include/source.spice
.include ../include/pad.spice
.include ../include/far_end.spice
.include ../../cells/cmldff.spice
.include ../../cells/costel_tx.spice

* ------------------------------------------------------------------------------
* Both ranges
* ------------------------------------------------------------------------------

.control
set wr_vecnames
set wr_singlescale
foreach range 1 0
  alterparam range=$range
  reset
  save v(vdd) v(xdut.vtrim) v(xdut.vlpf) v(xdut.vlnf) v(xdut.xcore.ct) v(xdut.xcore.dnp) v(xdut.xcore.dnn) v(xdut.xcore.dpp) v(xdut.xcore.dpn)
  tran 1n $&tstop
  let supply = v(vdd)
  let vtrim = v(xdut.vtrim)
  let vlpf  = v(xdut.vlpf)
  let vlnf  = v(xdut.vlnf)
  let ct    = v(xdut.xcore.ct)
  let dnp   = v(xdut.xcore.dnp)
  let dnn   = v(xdut.xcore.dnn)
  let dpp   = v(xdut.xcore.dpp)
  let dpn   = v(xdut.xcore.dpn)
  wrdata startup_range$range supply vtrim vlpf vlnf ct dnp dnn dpp dpn
end
.endc

.end
