Costel off-leg current of the output stage in both held states, both ranges
* ==============================================================================
* offleg.sp -- off-leg current testbench
* ==============================================================================

.param range = 1
.param prev  = 0

* ------------------------------------------------------------------------------
* Supplies, reference and range
* ------------------------------------------------------------------------------

vss   VSS   0     0
vdd   VDD   VSS   {vdd}
vddo  VDDO  VSS   {vdd}
vrng  RANGE VSS   {range*vdd}
iref  VDD   IREF  100u

* ------------------------------------------------------------------------------
* Pre-driver rails, static
* ------------------------------------------------------------------------------
* D is one.  P equal to D holds a repeated bit, P at zero a transition.

vd    D     VSS   {vdd}
vdb   DB    VSS   0
vp    P     VSS   {prev*vdd}
vpb   PB    VSS   {(1-prev)*vdd}

* ------------------------------------------------------------------------------
* Output stage with its leg drivers, bias, limit levels and common mode
* ------------------------------------------------------------------------------

xbias VDD  VSS IREF RANGE VTRIM VBP VBN VTRIMH VBT VBPS VBLP VBLN bias
xlpa  VDD  VSS GPA D  DB P  PB VLPF VBLP legdrv_p
xlpb  VDD  VSS GPB DB D  PB P  VLPF VBLP legdrv_p
xlna  VDD  VSS GNA DB D  PB P  VLNF VBLN legdrv_n
xlnb  VDD  VSS GNB D  DB P  PB VLNF VBLN legdrv_n
xout  VDDO VSS OUTP OUTN CT VBP VBN VTRIM VTRIMH GPA GPB GNA GNB outstage
xcm   VDD  VSS CT VTRIM VBT cmota
xwtm  VTRIM VSS cparasitic c=50f
xemr  VDD  VSS VBP VBN VTRIM VTRIMH VBT VBPS VBLP VBLN VLPF VLPF VLNF VLNF emref

xpp   OUTP  LP    pad_package
xpn   OUTN  LN    pad_package
xfar  LP    LN    far_end

.include include/pad.spice
.include include/far_end.spice

* ------------------------------------------------------------------------------
* Leg copies at the legs' own terminal voltages
* ------------------------------------------------------------------------------
* The extraction splits each leg into renumbered fingers, so each leg's current
* is read from a copy of the leg (the cell's size) whose terminals follow the
* leg's own through unity-gain sources.  With D at one, PMOS leg A and NMOS
* leg B are on, PMOS leg B and NMOS leg A are off.

etop  ctop  VSS   xout.top VSS 1
ebot  cbot  VSS   xout.bot VSS 1
eop   cop   VSS   OUTP VSS 1
eon   con   VSS   OUTN VSS 1
egpa  cgpa  VSS   GPA  VSS 1
egpb  cgpb  VSS   GPB  VSS 1
egna  cgna  VSS   GNA  VSS 1
egnb  cgnb  VSS   GNB  VSS 1

vipa  ctop  spa   0
xcpa  cop   cgpa  spa  spa  sg13_lv_pmos w=300u l=0.13u ng=30
vipb  ctop  spb   0
xcpb  con   cgpb  spb  spb  sg13_lv_pmos w=300u l=0.13u ng=30
vina  cop   dna   0
xcna  dna   cgna  cbot VSS  sg13_lv_nmos w=200u l=0.13u ng=20
vinb  con   dnb   0
xcnb  dnb   cgnb  cbot VSS  sg13_lv_nmos w=200u l=0.13u ng=20

* Start near the held states
.nodeset v(vtrim)=0.58 v(vlpf)=0.97 v(vlnf)=0.16 v(ct)={vdd/2}
.nodeset v(xout.top)=0.9 v(xout.bot)=0.25

* ------------------------------------------------------------------------------
* Held points
* ------------------------------------------------------------------------------
* Shares are in percent of the on leg of the same side.  The copy check is
* the two PMOS copies' sum against the output stage's own supply current.

.control
let worst = 0
let copy  = 0
foreach range 1 0
  foreach prev 0 1
    alterparam range=$range
    alterparam prev=$prev
    reset
    op
    let p_share = 100 * i(vipb) / i(vipa)
    let n_share = 100 * i(vina) / i(vinb)
    let p_error = 100 * ((i(vipa) + i(vipb)) / (-i(vddo)) - 1)
    let on_p    = 1000 * i(vipa)
    let on_n    = 1000 * i(vinb)
    let gate_p  = v(gpb)
    let gate_n  = v(gna)
    if $range = 1
      set band = high
    else
      set band = low
    end
    if $prev = 1
      set state = repeat
    else
      set state = transition
    end
    echo "off_p_{$state}_{$band}_pct = $&p_share"
    echo "off_n_{$state}_{$band}_pct = $&n_share"
    echo "on_p_{$state}_{$band}_ma = $&on_p"
    echo "on_n_{$state}_{$band}_ma = $&on_n"
    echo "gate_off_p_{$state}_{$band}_v = $&gate_p"
    echo "gate_off_n_{$state}_{$band}_v = $&gate_n"
    if abs(p_share) > worst
      let worst = abs(p_share)
    end
    if abs(n_share) > worst
      let worst = abs(n_share)
    end
    if abs(p_error) > copy
      let copy = abs(p_error)
    end
  end
end
echo "off_share_pct = $&worst"
echo "copy_error_pct = $&copy"
.endc

.end
