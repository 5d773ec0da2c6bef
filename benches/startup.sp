Costel power-up: supply ramp, three clock edges, servo settling, both ranges
* ==============================================================================
* startup.sp -- start-up testbench
* ==============================================================================

.param range = 1
.param tramp = 10n
.param tstop = 1.5u
.csparam tstop = {tstop}

* ------------------------------------------------------------------------------
* Supply ramp, reference and range
* ------------------------------------------------------------------------------

vss   VSS   0     0
vdd   VDD   VSS   pwl(0 0 {tramp} {vdd})
brng  RANGE VSS   v = {range}*v(VDD)
iref  VDD   IREF  100u

* ------------------------------------------------------------------------------
* Static data (one); the clock rises at 15, 16 and 17 ns, after VDD is up
* ------------------------------------------------------------------------------

vone  one   VSS   1
xdin  DINP  DINN  one VDD cml_source swing=0.4
vckpat ckpat VSS  pwl(0 0 15n 0 15.02n 1 15.5n 1 15.52n 0 16n 0 16.02n 1 16.5n 1 16.52n 0
+                     17n 0 17.02n 1 17.5n 1 17.52n 0)
xck   CKP   CKN   ckpat VDD cml_source swing=0.4

* ------------------------------------------------------------------------------
* Driver into pads, package and 100 ohm
* ------------------------------------------------------------------------------

xdut  VDD VSS DINP DINN CKP CKN RANGE IREF OUTP OUTN costel_tx
xpp   OUTP  LP    pad_package
xpn   OUTN  LN    pad_package
xfar  LP    LN    far_end

.include include/source.spice
.include include/pad.spice
.include include/far_end.spice
.include ../cells/cmldff.spice
.include ../cells/costel_tx.spice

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
  * A 0.5 ns largest step: at 1 ns the high-range run at ss_cold stopped on a
  * too-small step at 46 ns while VBT was still rising, and the same deck run
  * to 47 ns only, or with a 0.5, 0.8 or 0.9 ns step, passed that time.
  tran 1n $&tstop 0 0.5n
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
