Emphasis reference servos alone, both ranges, operating point
* ==============================================================================
* emref_servo_tb.sp -- emref servo balance in both ranges
* ==============================================================================

* ------------------------------------------------------------------------------
* One range with its own bias and line loads
* ------------------------------------------------------------------------------
* VBN is a port so that VTRIMH can be joined to it (high range) or to VSS (low
* range) at the instance.

.subckt servostate VDD VSS VBN VTRIMH itail=150u ifollow=50u
vemr  vemr  VDD   0

* Bias diodes of the bias block's sizes
ibp   VBP   VSS   {itail}
xdp   VBP   VBP   VDD  VDD  sg13_lv_pmos w=10u l=0.3u
ibn   VDD   VBN   {itail}
xdn   VBN   VBN   VSS  VSS  sg13_lv_nmos w=5u  l=0.3u
ibt   VDD   VBT   50u
xdt   VBT   VBT   VSS  VSS  sg13_lv_nmos w=2u  l=0.5u
ibs   VBPS  VSS   50u
xds   VBPS  VBPS  VDD  VDD  sg13_lv_pmos w=4u  l=0.5u
ibl   VDD   VBLP  {ifollow}
xdl   VBLP  VBLP  VSS  VSS  sg13_lv_nmos w=2u  l=0.5u
ibm   VBLN  VSS   {ifollow}
xdm   VBLN  VBLN  VDD  VDD  sg13_lv_pmos w=4u  l=0.5u

xemr  vemr VSS VBP VBN VBN VTRIMH VBT VBPS VBLP VBLN VLPF VLPF VLNF VLNF emref

* VLPF line: one leg driver at its limit level, the other off, both
* decoupling capacitors and the wire
xfpa  VDD   VLPF  gpa  VSS  sg13_lv_nmos w=30u l=0.13u ng=6
ifpa  gpa   VSS   {6*ifollow}
xfpb  VDD   VLPF  VDD  VSS  sg13_lv_nmos w=30u l=0.13u ng=6
xcpa  VLPF  VSS   cap_cmim w=30u l=33u
xcpb  VLPF  VSS   cap_cmim w=30u l=33u
xwlp  VLPF  VSS   cparasitic c=30f

* VLNF line, the same for the N legs
xfna  VSS   VLNF  gna  gna  sg13_lv_pmos w=40u l=0.13u ng=8
ifna  VDD   gna   {6*ifollow}
xfnb  VSS   VLNF  VSS  VSS  sg13_lv_pmos w=40u l=0.13u ng=8
xcna  VLNF  VSS   cap_cmim w=30u l=33u
xcnb  VLNF  VSS   cap_cmim w=30u l=33u
xwln  VLNF  VSS   cparasitic c=30f
.ends servostate

* ------------------------------------------------------------------------------
* Supply and both ranges
* ------------------------------------------------------------------------------

vss   VSS   0     0
vdd   VDD   VSS   {vdd}

xhigh VDD VSS vbnh vbnh servostate itail=150u ifollow=50u
xlow  VDD VSS vbnl VSS  servostate itail=75u  ifollow=25u

* ------------------------------------------------------------------------------
* Replica-to-copy current ratios
* ------------------------------------------------------------------------------
* Each ratio is taken from the drops across the replica and copy resistor
* strings, so it is the servo's balance times its resistor target (3:5 of
* MP/10 for P, 8:13 for N).

.control
op

let ratio_p_high = 0.6*(v(xhigh.xemr.orh) - v(xhigh.xemr.vbr))/(v(xhigh.xemr.xps) - v(xhigh.xemr.vbr))
let ratio_n_high = 8/13*(v(xhigh.xemr.vtr) - v(xhigh.xemr.orl))/(v(xhigh.xemr.vtr) - v(xhigh.xemr.xns))
let ratio_p_low  = 0.6*(v(xlow.xemr.orh) - v(xlow.xemr.vbr))/(v(xlow.xemr.xps) - v(xlow.xemr.vbr))
let ratio_n_low  = 8/13*(v(xlow.xemr.vtr) - v(xlow.xemr.orl))/(v(xlow.xemr.vtr) - v(xlow.xemr.xns))
print ratio_p_high ratio_n_high ratio_p_low ratio_n_low

* Every ratio is judged under one name
echo "ratio = $&ratio_p_high"
echo "ratio = $&ratio_n_high"
echo "ratio = $&ratio_p_low"
echo "ratio = $&ratio_n_low"

* Servo outputs from their rails, and the block's supply current
let vlpf_head_mv     = 1000*(v(vdd) - v(xhigh.vlpf))
let vlnf_mv          = 1000*v(xhigh.vlnf)
let vlpf_head_low_mv = 1000*(v(vdd) - v(xlow.vlpf))
let vlnf_low_mv      = 1000*v(xlow.vlnf)
let idd_ma           = -1000*i(v.xhigh.vemr)
let idd_low_ma       = -1000*i(v.xlow.vemr)
print vlpf_head_mv vlnf_mv vlpf_head_low_mv vlnf_low_mv idd_ma idd_low_ma
.endc

.end
