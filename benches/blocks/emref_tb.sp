Emphasis reference servos against the output stage source currents
* ==============================================================================
* emref_tb.sp -- emphasis reference block testbench
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bench bias, high range
* ------------------------------------------------------------------------------

vss   VSS   0    0
vdd   VDD   VSS  {vdd}
vemr  vemr  VSS  {vdd}

* MP/40 and (MN + MNT)/40 diodes give IT = 6 mA
ibp   VBP   VSS  150u
xdp   VBP   VBP  VDD VDD sg13_lv_pmos w=10u l=0.3u ng=1
ibn   VDD   VBN  150u
xdn   VBN   VBN  VSS VSS sg13_lv_nmos w=5u  l=0.3u ng=1
ibt   VDD   VBT  50u
xdt   VBT   VBT  VSS VSS sg13_lv_nmos w=2u  l=0.5u
ibs   VBPS  VSS  50u
xds   VBPS  VBPS VDD VDD sg13_lv_pmos w=4u  l=0.5u
ibl   VDD   VBLP 50u
xdl   VBLP  VBLP VSS VSS sg13_lv_nmos w=2u  l=0.5u
ibm   VBLN  VSS  50u
xdm   VBLN  VBLN VDD VDD sg13_lv_pmos w=4u  l=0.5u

* ------------------------------------------------------------------------------
* Block and its line loads
* ------------------------------------------------------------------------------

* VTRIM and VTRIMH both on VBN, as in the high range with the trim centred
xemr  vemr VSS VBP VBN VBN VBN VBT VBPS VBLP VBLN VLPF VLPF VLNF VLNF emref

* One leg driver of each kind at its limit level, the other off, both
* decoupling capacitors and the wire
xfpa  VDD   VLPF  gpa  VSS  sg13_lv_nmos w=30u l=0.13u ng=6
ifpa  gpa   VSS   300u
xfpb  VDD   VLPF  VDD  VSS  sg13_lv_nmos w=30u l=0.13u ng=6
xcpa  VLPF  VSS   cap_cmim w=30u l=33u
xcpb  VLPF  VSS   cap_cmim w=30u l=33u
xwlp  VLPF  VSS   cparasitic c=30f
xfna  VSS   VLNF  gna  gna  sg13_lv_pmos w=40u l=0.13u ng=8
ifna  VDD   gna   300u
xfnb  VSS   VLNF  VSS  VSS  sg13_lv_pmos w=40u l=0.13u ng=8
xcna  VLNF  VSS   cap_cmim w=30u l=33u
xcnb  VLNF  VSS   cap_cmim w=30u l=33u
xwln  VLNF  VSS   cparasitic c=30f

* Output stage held on a transition bit, for the copy-to-source ratio. The
* common mode is held at VDD/2 from the bench, which only a block bench may do.
* The stage has its own supply and return, so that its source currents are
* read as branch currents.
vddo VDDO VSS  {vdd}
vsso VSSO VSS  0
xout VDDO VSSO OUTP OUTN CT VBP VBN VBN VBN VSS VDD VSS VDD outstage
xpp  OUTP linep pad_package
xpn  OUTN linen pad_package
xfar linep linen far_end
vcm  cmfix VSS {vdd/2}
rcm  CT    cmfix 1

.include ../include/pad.spice
.include ../include/far_end.spice

* ------------------------------------------------------------------------------
* Unit resistors
* ------------------------------------------------------------------------------
* One return unit of each half at about the current of its strings gives the
* unit's resistance at the corner, so that the string currents can be read
* from node voltages alone. Device currents are not read, because the
* extraction renumbers the devices.

irup  VDD   rup  350u
xrup  rup   VSS  VSS  rppd w=6u  l=2.9u b=0
irun  VDD   run  450u
xrun  run   VSS  VSS  rppd w=16u l=2.9u b=0

* ------------------------------------------------------------------------------
* Replica-to-copy, copy-to-source and steady-to-transition ratios
* ------------------------------------------------------------------------------

.control
op

let r_p     = v(rup)/350u
let r_n     = v(run)/450u

* Copies and replicas from their strings, the P copy drawn at MP/20 and the
* N currents with their trim halves
let isat_p  = 2*(v(xemr.xps) - v(xemr.vbr))/(6*r_p)
let irep_p  = (v(xemr.orh) - v(xemr.vbr))/(5*r_p)
let isat_n  = (v(xemr.vtr) - v(xemr.xns))/(8*r_n)
let irep_n  = (v(xemr.vtr) - v(xemr.orl))/(13*r_n)
let ratio_p = irep_p/isat_p
let ratio_n = irep_n/isat_n

* Stage sources on a transition bit
let it_p    = -vddo#branch
let it_n    = vsso#branch
let copy_p  = it_p/isat_p
let copy_n  = it_n/isat_n

* Replica current scaled to the stage over the stage source current, the
* held form of the steady-to-transition ratio that sets the de-emphasis
let steady_ratio_p = 10*irep_p/it_p
let steady_ratio_n = 10*irep_n/it_n

let vlp_f   = v(vlpf)
let vln_f   = v(vlnf)
let top_v   = v(xout.top)
let tops_v  = v(xemr.tops)
print ratio_p ratio_n copy_p copy_n steady_ratio_p steady_ratio_n
print vlp_f vln_f top_v tops_v
.endc

.end
