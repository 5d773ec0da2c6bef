CML flip-flop chain, two cmldff on one ckbuf
* ==============================================================================
* cmldff_tb.sp -- retiming and delay flip-flop chain testbench
* ==============================================================================

.include ../../cells/cmllatch.spice
.include ../../cells/cmldff.spice
.include ../../cells/ckbuf.spice

* ------------------------------------------------------------------------------
* Rate and levels
* ------------------------------------------------------------------------------

.param ui    = 200p
.param edge  = 20p
.param hi    = {vdd}
.param lo    = {vdd-0.4}
.param tstop = {40*ui}
.csparam ui    = {ui}
.csparam tstop = {tstop}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vss   VSS   0   0
vddff vddff VSS {vdd}
vddck vddck VSS {vdd}
vddx  vddx  VSS {vdd}

ibias vddx vbt 50u
xmbias vbt vbt VSS VSS sg13_lv_nmos w=2u l=0.5u

* ------------------------------------------------------------------------------
* Pin sources, 50 ohm
* ------------------------------------------------------------------------------

vdp dpsrc VSS pwl(
+ 0 {lo}  {1*ui-edge/2} {lo} {1*ui+edge/2} {hi}  {5*ui-edge/2} {hi} {5*ui+edge/2} {lo}
+ {7*ui-edge/2} {lo} {7*ui+edge/2} {hi}  {8*ui-edge/2} {hi} {8*ui+edge/2} {lo}  {11*ui-edge/2} {lo} {11*ui+edge/2} {hi}
+ {12*ui-edge/2} {hi} {12*ui+edge/2} {lo}  {13*ui-edge/2} {lo} {13*ui+edge/2} {hi}  {15*ui-edge/2} {hi} {15*ui+edge/2} {lo}
+ {17*ui-edge/2} {lo} {17*ui+edge/2} {hi}  {20*ui-edge/2} {hi} {20*ui+edge/2} {lo}  {21*ui-edge/2} {lo} {21*ui+edge/2} {hi}
+ {22*ui-edge/2} {hi} {22*ui+edge/2} {lo}  {23*ui-edge/2} {lo} {23*ui+edge/2} {hi}  {24*ui-edge/2} {hi} {24*ui+edge/2} {lo}
+ {26*ui-edge/2} {lo} {26*ui+edge/2} {hi}  {31*ui-edge/2} {hi} {31*ui+edge/2} {lo}  {32*ui-edge/2} {lo} {32*ui+edge/2} {hi}
+ {33*ui-edge/2} {hi} {33*ui+edge/2} {lo}  {37*ui-edge/2} {lo} {37*ui+edge/2} {hi}
+ )
vdn dnsrc VSS pwl(
+ 0 {hi}  {1*ui-edge/2} {hi} {1*ui+edge/2} {lo}  {5*ui-edge/2} {lo} {5*ui+edge/2} {hi}
+ {7*ui-edge/2} {hi} {7*ui+edge/2} {lo}  {8*ui-edge/2} {lo} {8*ui+edge/2} {hi}  {11*ui-edge/2} {hi} {11*ui+edge/2} {lo}
+ {12*ui-edge/2} {lo} {12*ui+edge/2} {hi}  {13*ui-edge/2} {hi} {13*ui+edge/2} {lo}  {15*ui-edge/2} {lo} {15*ui+edge/2} {hi}
+ {17*ui-edge/2} {hi} {17*ui+edge/2} {lo}  {20*ui-edge/2} {lo} {20*ui+edge/2} {hi}  {21*ui-edge/2} {hi} {21*ui+edge/2} {lo}
+ {22*ui-edge/2} {lo} {22*ui+edge/2} {hi}  {23*ui-edge/2} {hi} {23*ui+edge/2} {lo}  {24*ui-edge/2} {lo} {24*ui+edge/2} {hi}
+ {26*ui-edge/2} {hi} {26*ui+edge/2} {lo}  {31*ui-edge/2} {lo} {31*ui+edge/2} {hi}  {32*ui-edge/2} {hi} {32*ui+edge/2} {lo}
+ {33*ui-edge/2} {lo} {33*ui+edge/2} {hi}  {37*ui-edge/2} {hi} {37*ui+edge/2} {lo}
+ )
rdp dpsrc dinp 50
rdn dnsrc dinn 50

vckp ckpsrc VSS pulse({lo} {hi} {ui/2-edge/2} {edge} {edge} {ui/2-edge} {ui})
vckn cknsrc VSS pulse({hi} {lo} {ui/2-edge/2} {edge} {edge} {ui/2-edge} {ui})
rckp ckpsrc ckp 50
rckn cknsrc ckn 50

* ------------------------------------------------------------------------------
* Clock buffer and flip-flops
* ------------------------------------------------------------------------------

xckbuf vddck VSS ckp  ckn  ckop ckon vbt ckbuf
xff1   vddff VSS dinp dinn ckop ckon q1p q1n vbt cmldff
xff2   vddff VSS q1p  q1n  ckop ckon q2p q2n vbt cmldff

* Held latches settle balanced at the operating point without a start state
.nodeset v(xff1.mqp)=0.8 v(xff1.mqn)=1.2 v(q1p)=0.8 v(q1n)=1.2
.nodeset v(xff2.mqp)=0.8 v(xff2.mqn)=1.2 v(q2p)=0.8 v(q2n)=1.2

* ------------------------------------------------------------------------------
* Pre-driver load, one input pair per flip-flop
* ------------------------------------------------------------------------------

vftd ftd VSS 0.9
vfts fts VSS 0.35

xl1p  ftd q1p fts VSS sg13_lv_nmos w=4u l=0.13u ng=2
xl1n  ftd q1n fts VSS sg13_lv_nmos w=4u l=0.13u ng=2
xw1p  q1p VSS cparasitic c=15f
xw1n  q1n VSS cparasitic c=15f

xl2p  ftd q2p fts VSS sg13_lv_nmos w=4u l=0.13u ng=2
xl2n  ftd q2n fts VSS sg13_lv_nmos w=4u l=0.13u ng=2
xw2p  q2p VSS cparasitic c=15f
xw2n  q2n VSS cparasitic c=15f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.tran 0.5p {tstop}

.control
run

let dck = v(ckp) - v(ckn)
let dcb = v(ckop) - v(ckon)
let dq1 = v(q1p) - v(q1n)
let dq2 = v(q2p) - v(q2n)
let ui  = ui
let tend = tstop
compose bits values 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1
let nbits = length(bits)

* Clock-to-Q at every data edge
let tcq1sum = 0
let tcq2sum = 0
let tcq1max = 0
let tcq2max = 0
let tcq1min = 1
let tcq2min = 1
let nedge = 0
let k = 2
while k < nbits - 2
  if bits[k] ne bits[k-1]
    let tclk1 = k*ui + ui/2
    let tclk2 = tclk1 + ui
    meas tran tq1 when dq1=0 td=$&tclk1 cross=1
    meas tran tq2 when dq2=0 td=$&tclk2 cross=1
    let d1 = tq1 - tclk1
    let d2 = tq2 - tclk2
    let tcq1sum = tcq1sum + d1
    let tcq2sum = tcq2sum + d2
    let tcq1max = max(tcq1max, d1)
    let tcq2max = max(tcq2max, d2)
    let tcq1min = min(tcq1min, d1)
    let tcq2min = min(tcq2min, d2)
    let nedge = nedge + 1
  end
  let k = k + 1
end
let tcq1 = tcq1sum/nedge
let tcq2 = tcq2sum/nedge

* Clock buffer delay
let tclk = 10*ui + ui/2 - ui/4
meas tran tckb when dcb=0 td=$&tclk rise=1
let tckbuf = tckb - 10*ui - ui/2

* Bit check at the centre of every output bit
let errors1 = 0
let errors2 = 0
let open1 = 1
let open2 = 1
let k = 1
while k < nbits - 2
  let ts1 = (k+1)*ui + tcq1
  let ts2 = (k+2)*ui + tcq2
  meas tran s1 find dq1 at=$&ts1
  meas tran s2 find dq2 at=$&ts2
  let sign = 2*bits[k] - 1
  let m1 = s1*sign
  let m2 = s2*sign
  if m1 < 0
    let errors1 = errors1 + 1
  end
  if m2 < 0
    let errors2 = errors2 + 1
  end
  let open1 = min(open1, m1)
  let open2 = min(open2, m2)
  let k = k + 1
end

* Levels, settled swing in long runs and currents
let tfrom = 4*ui
meas tran q1hi  max v(q1p)  from=$&tfrom to=$&tend
meas tran q1lo  min v(q1p)  from=$&tfrom to=$&tend
meas tran q2hi  max v(q2p)  from=$&tfrom to=$&tend
meas tran q2lo  min v(q2p)  from=$&tfrom to=$&tend
meas tran ckhi  max v(ckop) from=$&tfrom to=$&tend
meas tran cklo  min v(ckop) from=$&tfrom to=$&tend
meas tran iff   avg i(vddff) from=$&tfrom to=$&tend
meas tran ick   avg i(vddck) from=$&tfrom to=$&tend
let ta = 30*ui + tcq1
let tb = 36*ui + tcq1
meas tran q1run1 find v(q1p) at=$&ta
meas tran q1run0 find v(q1p) at=$&tb
let ta = 31*ui + tcq2
let tb = 37*ui + tcq2
meas tran q2run1 find v(q2p) at=$&ta
meas tran q2run0 find v(q2p) at=$&tb
let swing1   = q1hi - q1lo
let swing2   = q2hi - q2lo
let run1     = q1run1 - q1run0
let run2     = q2run1 - q2run0
let start1   = v(q1p)[0] - v(q1n)[0]
let start2   = v(q2p)[0] - v(q2n)[0]
let ckswing  = ckhi - cklo
let ckcm     = (ckhi + cklo)/2
let ilatch   = -iff/4
let ickbuf   = -ick

echo
echo "---- results ----"
print tcq1 tcq1min tcq1max tcq2 tcq2min tcq2max tckbuf
print q1hi q1lo swing1 run1 q2hi q2lo swing2 run2 open1 open2 start1 start2
print errors1 errors2 nedge
print ckhi cklo ckswing ckcm
print ilatch ickbuf
.endc

.end
