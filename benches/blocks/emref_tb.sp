Emphasis reference servos against the output stage source currents
* ==============================================================================
* emref_tb.sp -- emphasis reference block testbench
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bench bias
* ------------------------------------------------------------------------------

.param range = 1
.param itail = {range > 0.5 ? 150u : 75u}

vss   VSS   0    0
vdd   VDD   VSS  {vdd}
vemr  vemr  VSS  {vdd}

* MP/40 and (MN + MNT)/40 diodes give IT = 6 mA (3 mA in the low range)
ibp   VBP   VSS  {itail}
xdp   VBP   VBP  VDD VDD sg13_lv_pmos w=10u l=0.3u ng=1
ibn   VDD   VBN  {itail}
xdn   VBN   VBN  VSS VSS sg13_lv_nmos w=5u  l=0.3u ng=1
ibt   VDD   VBT  50u
xdt   VBT   VBT  VSS VSS sg13_lv_nmos w=2u  l=0.5u
ibs   VBPS  VSS  50u
xds   VBPS  VBPS VDD VDD sg13_lv_pmos w=4u  l=0.5u
ibl   VDD   VBLP {range > 0.5 ? 50u : 25u}
xdl   VBLP  VBLP VSS VSS sg13_lv_nmos w=2u  l=0.5u
ibm   VBLN  VSS  {range > 0.5 ? 50u : 25u}
xdm   VBLN  VBLN VDD VDD sg13_lv_pmos w=4u  l=0.5u
etrim VTRIMH VSS VBN VSS {range > 0.5 ? 1 : 0}

* ------------------------------------------------------------------------------
* Block and its load
* ------------------------------------------------------------------------------

xemr vemr VSS VBP VBN VBN VTRIMH VBT VBPS VBLP VBLN VLPF VLPF VLNF VLNF emref
xwp  VLPF VSS cparasitic c=200f
xwn  VLNF VSS cparasitic c=200f

* Output stage held on a transition bit, for the copy-to-source ratio. The
* common mode is held at VDD/2 from the bench, which only a block bench may do.
* The stage has its own supply and return, because its devices are renumbered
* once it is extracted and its source currents are read as branch currents.
vddo VDDO VSS  {vdd}
vsso VSSO VSS  0
xout VDDO VSSO OUTP OUTN CT VBP VBN VBN VTRIMH VSS VDD VSS VDD outstage
xpp  OUTP linep pad_package
xpn  OUTN linen pad_package
xfar linep linen far_end
vcm  cmfix VSS {vdd/2}
rcm  CT    cmfix 1

.include ../include/pad.spice
.include ../include/far_end.spice

* ------------------------------------------------------------------------------
* Replica-to-copy, copy-to-source and steady-to-transition ratios
* ------------------------------------------------------------------------------

.control
op

* Copies and replicas, the P copy drawn at MP/20
let isat_p  = 2*@n.xemr.xmps.nsg13_lv_pmos[ids]
let irep_p  = @n.xemr.xmpr.nsg13_lv_pmos[ids]
let isat_n  = @n.xemr.xmns.nsg13_lv_nmos[ids]
let irep_n  = @n.xemr.xmnr.nsg13_lv_nmos[ids]
let ratio_p = irep_p/isat_p
let ratio_n = irep_n/isat_n

* Stage sources on a transition bit
let it_p    = -vddo#branch
let it_n    = vsso#branch
let isat_nt = isat_n + @n.xemr.xmnts.nsg13_lv_nmos[ids] + @n.xemr.xmnhs.nsg13_lv_nmos[ids]
let copy_p  = it_p/isat_p
let copy_n  = it_n/isat_nt

* Replica current scaled to the stage over the stage source current, the
* held form of the steady-to-transition ratio that sets the de-emphasis
let steady_ratio_p = 10*irep_p/it_p
let steady_ratio_n = 10*@n.xemr.xlnr.nsg13_lv_nmos[ids]/it_n

let vlp_f   = v(vlpf)
let vln_f   = v(vlnf)
let top_v   = v(xout.top)
let tops_v  = v(xemr.tops)
print ratio_p ratio_n copy_p copy_n steady_ratio_p steady_ratio_n
print vlp_f vln_f top_v tops_v
.endc

.end
