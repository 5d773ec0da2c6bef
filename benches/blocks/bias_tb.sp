Bias generator on the output stage in a held transition, both ranges
* ==============================================================================
* bias_tb.sp -- bias generator testbench
* ==============================================================================

.include ../include/pad.spice
.include ../include/far_end.spice

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------

vss    VSS    0     0
vddb   vddb   VSS   {vdd}
vddo   vddo   VSS   {vdd}
vddc   vddc   VSS   {vdd}
vddl   vddl   VSS   {vdd}
vsso   vsso   VSS   0

iref   vddb   iref  100u                                    $ from vddb, so the bias current includes IREF
vrange range  VSS   {vdd}

* ------------------------------------------------------------------------------
* Bias, common-mode OTA and output stage
* ------------------------------------------------------------------------------

xbias  vddb VSS iref range vtrim vbp vbn vtrimh vbt vbps vblp vbln bias
xcm    vddc VSS ct vtrim vbt cmota
xwtm   vtrim  VSS   cparasitic c=50f

* Legs held in a transition, OUTP high
vgpa   gpa    VSS   0
vgpb   gpb    VSS   {vdd}
vgna   gna    VSS   0
vgnb   gnb    VSS   {vdd}

xout   vddo vsso outp outn ct vbp vbn vtrim vtrimh gpa gpb gna gnb outstage

xpadp  outp   linep pad_package
xpadn  outn   linen pad_package
xfar   linep  linen far_end

* ------------------------------------------------------------------------------
* Tail and PMOS bias loads
* ------------------------------------------------------------------------------

* Four latch tails and the clock buffer tail on VBT
xlt1   vddl vbt VSS VSS sg13_lv_nmos w=20u l=0.5u ng=10
xlt2   vddl vbt VSS VSS sg13_lv_nmos w=20u l=0.5u ng=10
xlt3   vddl vbt VSS VSS sg13_lv_nmos w=20u l=0.5u ng=10
xlt4   vddl vbt VSS VSS sg13_lv_nmos w=20u l=0.5u ng=10
xlt5   vddl vbt VSS VSS sg13_lv_nmos w=32u l=0.5u ng=16
xwvbt  vbt    VSS   cparasitic c=100f

* Leg-driver current sources on VBPS, own supply at the same voltage
xls1   VSS vbps vddl vddl sg13_lv_pmos w=4u l=0.5u
xls2   VSS vbps vddl vddl sg13_lv_pmos w=4u l=0.5u
xls3   VSS vbps vddl vddl sg13_lv_pmos w=4u l=0.5u
xls4   VSS vbps vddl vddl sg13_lv_pmos w=4u l=0.5u
xwvbps vbps   VSS   cparasitic c=100f

* Unit probes, drains held near their use
vpt    dpt    VSS   0.3
xpt    dpt vbt VSS VSS sg13_lv_nmos w=2u l=0.5u
vps    dps    VSS   0.6
xps    dps vbps vddl vddl sg13_lv_pmos w=4u l=0.5u

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control

* High range
op
let vbp_high       = v(vbp)
let vbn_high       = v(vbn)
let vbt_high       = v(vbt)
let vbps_high      = v(vbps)
let vtrim_high     = v(vtrim)
let vtrimh_high    = v(vtrimh)
let top_high       = v(xout.top)
let bot_high       = v(xout.bot)
let ct_high        = v(ct)
let imp_high_ma    = -1000*i(vddo)
let imn_high_ma    = 1000*i(vsso)
let ibias_high_ua  = -1e6*i(vddb)
let ivbt_high_ua   = -1e6*i(vpt)
let ivbps_high_ua  = 1e6*i(vps)
print vbp_high vbn_high vbt_high vbps_high vtrim_high vtrimh_high top_high bot_high ct_high
print imp_high_ma imn_high_ma ibias_high_ua ivbt_high_ua ivbps_high_ua

* Low range
alter vrange dc = 0
op
let vbp_low        = v(vbp)
let vbn_low        = v(vbn)
let vbt_low        = v(vbt)
let vbps_low       = v(vbps)
let vtrim_low      = v(vtrim)
let vtrimh_low     = v(vtrimh)
let top_low        = v(xout.top)
let bot_low        = v(xout.bot)
let ct_low         = v(ct)
let imp_low_ma     = -1000*i(vddo)
let imn_low_ma     = 1000*i(vsso)
let ibias_low_ua   = -1e6*i(vddb)
let ivbt_low_ua    = -1e6*i(vpt)
let ivbps_low_ua   = 1e6*i(vps)
print vbp_low vbn_low vbt_low vbps_low vtrim_low vtrimh_low top_low bot_low ct_low
print imp_low_ma imn_low_ma ibias_low_ua ivbt_low_ua ivbps_low_ua
.endc

.end
