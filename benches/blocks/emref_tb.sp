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
etrim VTRIMH VSS VBN VSS {range > 0.5 ? 1 : 0}

* ------------------------------------------------------------------------------
* Block and its load
* ------------------------------------------------------------------------------

xemr vemr VSS VBP VBN VBN VTRIMH VBT VBPS VLPF VLPF VLNF VLNF emref
xwp  VLPF VSS cparasitic c=200f
xwn  VLNF VSS cparasitic c=200f

* Output stage held on a transition bit, for the copy-to-source ratio
xout VDD VSS OUTP OUTN CT VBP VBN VBN VTRIMH VSS VDD VSS VDD outstage
xpp  OUTP linep pad_package
xpn  OUTN linen pad_package
xfar linep linen far_end
vcm  cmfix VSS {vdd/2}
rcm  CT    cmfix 1

.include ../include/pad.spice
.include ../include/far_end.spice

.control
op
let isat_p  = @n.xemr.xmps.nsg13_lv_pmos[ids]
let irep_p  = @n.xemr.xmpr.nsg13_lv_pmos[ids]
let imp     = @n.xout.xmp.nsg13_lv_pmos[ids]
let isat_n = @n.xemr.xmns.nsg13_lv_nmos[ids]
let irep_n = @n.xemr.xmnr.nsg13_lv_nmos[ids]
let imn = @n.xout.xmn.nsg13_lv_nmos[ids]
let ratio_p = irep_p/isat_p
let ratio_n = irep_n/isat_n
let copy_p = imp/isat_p
let copy_n = imn/isat_n
let itp = @n.xemr.xsp5.nsg13_lv_nmos[ids]
let itn = @n.xemr.xsn5.nsg13_lv_pmos[ids]
print isat_p irep_p imp ratio_p copy_p isat_n irep_n imn ratio_n copy_n itp itn
print @n.xemr.xsp2.nsg13_lv_nmos[gm] @n.xemr.xsp2.nsg13_lv_nmos[gds] @n.xemr.xsp4.nsg13_lv_pmos[gds] @n.xemr.xsp4.nsg13_lv_pmos[vds] @n.xemr.xsp4.nsg13_lv_pmos[vdss] @n.xemr.xsp2.nsg13_lv_nmos[vdss] @n.xemr.xsp2.nsg13_lv_nmos[vds] @n.xemr.xsn4.nsg13_lv_nmos[vds] @n.xemr.xsn4.nsg13_lv_nmos[vdss]
print v(vlpf) v(vlnf) v(xemr.orh) v(xemr.orl) v(xemr.xps) v(xemr.xns) v(xemr.tops) v(xout.top) v(xemr.vbr) v(xemr.vtr) v(xemr.gpr) v(xemr.gnr) v(xemr.topr) v(xemr.botr) v(xemr.bots) v(xout.bot) v(xemr.spm) v(xemr.snm) v(xemr.spt) v(xemr.snt)
.endc
.end
