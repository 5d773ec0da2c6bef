NMOS leg gate driver alone, settling of its three levels into one leg
* ==============================================================================
* legdrv_n_tb.sp -- legdrv_n settling on its own leg
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies, bias and limit line
* ------------------------------------------------------------------------------

.param ui    = 200p
.param t0    = 300p
.param edge  = 30p
.csparam ui   = {ui}
.csparam t0   = {t0}
.csparam vddc = {vdd}

vss   VSS   0     0
vdd   VDD   VSS   {vdd}
vddr  vddr  VSS   {vdd}

* Bias unit of VBLN as in the bias block, with its decoupling
ibl   vbln  VSS   50u
xdl   vbln  vbln  vddr  vddr  sg13_lv_pmos w=4u l=0.5u
xcbl  vbln  vddr  cap_cmim w=36u l=36u

* Servo output held through its source impedance. 0.12 V lies within 20 mV of
* the VLNF that emref's servo sets in its bench at every corner.
vlnfs vlnfs VSS   0.12
rlnf  vlnfs vlnf  10k

* ------------------------------------------------------------------------------
* Rails
* ------------------------------------------------------------------------------
* A rises at bit 2, S at bit 5 and both fall at bit 8 and 9, so the full-on
* level (A and not S) and the limit level (A and S) are each held for three
* bits and every edge settles against a level the gate has reached. Each rail
* comes from a kit inverter half the pre-driver's last rail buffer, since a
* rail carries four leg drivers and this bench loads it with one. The sources
* give the inverters' inputs, the complement of their rails.

vna   na    VSS   pwl(0 {vdd} {t0+2*ui-edge/2} {vdd} {t0+2*ui+edge/2} 0 {t0+8*ui-edge/2} 0 {t0+8*ui+edge/2} {vdd})
vnab  nab   VSS   pwl(0 0 {t0+2*ui-edge/2} 0 {t0+2*ui+edge/2} {vdd} {t0+8*ui-edge/2} {vdd} {t0+8*ui+edge/2} 0)
vns   ns    VSS   pwl(0 {vdd} {t0+5*ui-edge/2} {vdd} {t0+5*ui+edge/2} 0 {t0+9*ui-edge/2} 0 {t0+9*ui+edge/2} {vdd})
vnsb  nsb   VSS   pwl(0 0 {t0+5*ui-edge/2} 0 {t0+5*ui+edge/2} {vdd} {t0+9*ui-edge/2} {vdd} {t0+9*ui+edge/2} 0)

xbap  a     na    vddr  vddr  sg13_lv_pmos w=8u l=0.13u ng=2
xban  a     na    VSS   VSS   sg13_lv_nmos w=4u l=0.13u ng=1
xbbp  ab    nab   vddr  vddr  sg13_lv_pmos w=8u l=0.13u ng=2
xbbn  ab    nab   VSS   VSS   sg13_lv_nmos w=4u l=0.13u ng=1
xbsp  s     ns    vddr  vddr  sg13_lv_pmos w=8u l=0.13u ng=2
xbsn  s     ns    VSS   VSS   sg13_lv_nmos w=4u l=0.13u ng=1
xbtp  sb    nsb   vddr  vddr  sg13_lv_pmos w=8u l=0.13u ng=2
xbtn  sb    nsb   VSS   VSS   sg13_lv_nmos w=4u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Driver and its leg
* ------------------------------------------------------------------------------
* One N leg of the output stage, its source at MN's drain on a transition bit
* and its drain at the low output level

xdut  VDD   VSS   g     a     ab    s     sb    vlnf  vbln  legdrv_n
vbot  bot   VSS   0.25
vout  out   VSS   {vdd/2-0.17}
xleg  out   g     bot   VSS   sg13_lv_nmos w=200u l=0.13u ng=20

* ------------------------------------------------------------------------------
* Settling after the rail edge
* ------------------------------------------------------------------------------

.control
save v(g) v(a) v(s) vdd#branch
tran 1p 2.3n

let vm = vddc/2
let th = 0.05

* Rail edges
let tb = t0 + 1.5*ui
meas tran te_on when v(a)=$&vm rise=1 td=$&tb
let tb = t0 + 4.5*ui
meas tran te_lim when v(s)=$&vm rise=1 td=$&tb
let tb = t0 + 7.5*ui
meas tran te_off when v(a)=$&vm fall=1 td=$&tb
let te_end = t0 + 9.9*ui

* Each settling time is the last time G lies more than 50 mV from its level
* before the next edge, so a gate that never settles reads the whole window.
let away = abs(v(g) - vddc) gt th
let t_on_ps = (vecmax(time*away*(time ge te_on)*(time lt te_lim)) - te_on)/1p

let tl = te_off - 0.1*ui
meas tran vlimit find v(g) at=$&tl
let away = abs(v(g) - vlimit) gt th
let t_limit_ps = (vecmax(time*away*(time ge te_lim)*(time lt tl)) - te_lim)/1p

let away = abs(v(g)) gt th
let t_off_ps = (vecmax(time*away*(time ge te_off)*(time lt te_end)) - te_off)/1p

* Supply over the switching bits
let ta = t0 + ui
let tz = te_end
meas tran idd avg vdd#branch from=$&ta to=$&tz
let idd_ua = -idd/1u

let settle_ps = t_on_ps
if t_limit_ps > settle_ps
  let settle_ps = t_limit_ps
end
if t_off_ps > settle_ps
  let settle_ps = t_off_ps
end
print t_on_ps t_limit_ps t_off_ps vlimit idd_ua settle_ps
.endc

.end
