Common-mode loop gain on the held output stage, pads and channel, both ranges
* ==============================================================================
* cmloop_tb.sp -- common-mode loop testbench
* ==============================================================================

.include ../include/pad.spice
.include ../include/channel.spice
.include ../include/far_end.spice

* ------------------------------------------------------------------------------
* One loop, OTA output VO and trim input VT brought out
* ------------------------------------------------------------------------------

.subckt cmcase VDDB VDDC VDDO VSS RANGE VO VT LINEP LINEN

iref   VDDB   iref  100u
xbias  VDDB VSS iref RANGE VT vbp vbn vth vbt vbps vblp vbln bias
xcm    VDDC VSS ct VO vbt cmota
xwtm   VO     VSS   cparasitic c=50f

* Legs held in a transition, OUTP high
xout   VDDO VSS outp outn ct vbp vbn VT vth VSS VDDO VSS VDDO outstage

xpadp  outp   LINEP pad_package
xpadn  outn   LINEN pad_package

.ends cmcase

* Copy of the trim load, hung on the OTA output while the loop is open
.subckt trimload VDD VSS GATE RANGE RANGEB
vbot   bot    VSS   0.4                                     $ BOT on a transition
xcnt   bot  GATE   VSS  VSS sg13_lv_nmos w=25u l=0.3u ng=5
xctg   GATE RANGE  gh   VSS sg13_lv_nmos w=2u l=0.13u
xctgp  GATE RANGEB gh   VDD sg13_lv_pmos w=2u l=0.13u
xcpd   gh   RANGEB VSS  VSS sg13_lv_nmos w=1u l=0.13u
xcnh   bot  gh     VSS  VSS sg13_lv_nmos w=25u l=0.3u ng=5
.ends trimload

* ------------------------------------------------------------------------------
* Supplies and range
* ------------------------------------------------------------------------------

vss    VSS    0     0
vddb   vddb   VSS   {vdd}
vddc   vddc   VSS   {vdd}
vddo   vddo   VSS   {vdd}
vrange range  VSS   {vdd}
vrangeb rangeb VSS  0

vacp   acp    VSS   dc 0 ac 1
vacc   acc    VSS   dc 0 ac 1

* ------------------------------------------------------------------------------
* Pads only, and pads with the channel, loops opened
* ------------------------------------------------------------------------------

xpads  vddb vddc vddo VSS range vop vtp lpp lpn cmcase
lbrkp  vop    vtp   1G
cbrkp  acp    vtp   1
xldp   vddb VSS vop range rangeb trimload
xfarp  lpp    lpn   far_end

xchan  vddb vddc vddo VSS range voc vtc lcp lcn cmcase
lbrkc  voc    vtc   1G
cbrkc  acc    vtc   1
xldc   vddb VSS voc range rangeb trimload
xch    lcp lcn fcp fcn channel
xfarc  fcp    fcn   far_end

* ------------------------------------------------------------------------------
* Power-up in both ranges, pads only, loops closed, 10 ns supply ramp
* ------------------------------------------------------------------------------

vdds   vdds   VSS   pwl(0 0 10n {vdd})

xsth   vdds vdds vdds VSS vdds vsth vsth lhp lhn cmcase
xfarh  lhp    lhn   far_end

xstl   vdds vdds vdds VSS VSS  vstl vstl llp lln cmcase
xfarl  llp    lln   far_end

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.csparam vsupply = {vdd}

.control

* Power-up, from the supply at 90% until VTRIM holds within 1% and CT within 40 mV.
* The loop breaks are shorted for the transient, because the 1 F and 1 GH parts
* stop the time step.
alter lbrkp = 1p
alter lbrkc = 1p
alter cbrkp = 1f
alter cbrkc = 1f
tran 1n 1.5u
meas tran vtrim_start_high find v(vsth) at=1.5u
meas tran vtrim_start_low find v(vstl) at=1.5u
let trim_error_high = abs(v(vsth) - vtrim_start_high)/vtrim_start_high
let trim_error_low = abs(v(vstl) - vtrim_start_low)/vtrim_start_low
let ct_error_high = abs(v(xsth.ct) - vsupply/2)
let ct_error_low = abs(v(xstl.ct) - vsupply/2)
meas tran t_trim_high when trim_error_high=0.01 cross=last
meas tran t_trim_low when trim_error_low=0.01 cross=last
meas tran t_ct_high when ct_error_high=0.04 cross=last
meas tran t_ct_low when ct_error_low=0.04 cross=last
let settle_high_ns = 1e9*(max(t_trim_high, t_ct_high) - 9n)
let settle_low_ns = 1e9*(max(t_trim_low, t_ct_low) - 9n)
let settle_ns = max(settle_high_ns, settle_low_ns)
print vtrim_start_high vtrim_start_low settle_high_ns settle_low_ns settle_ns

alter lbrkp = 1G
alter lbrkc = 1G
alter cbrkp = 1
alter cbrkc = 1

* High range
op
let offset_pads_high_mv = 1000*(v(xpads.ct) - vsupply/2)
let offset_chan_high_mv = 1000*(v(xchan.ct) - vsupply/2)
let vtrim_high = v(vtp)
let vbn_high = v(xpads.vbn)
* Two OTAs share vddc
let iota_high_ua = -1e6*i(vddc)/2
print offset_pads_high_mv offset_chan_high_mv vtrim_high vbn_high iota_high_ua

ac dec 40 1k 1g
let loop_pads = -v(vop)/v(vtp)
let loop_chan = -v(voc)/v(vtc)
let db_pads = db(loop_pads)
let db_chan = db(loop_chan)
let ph_pads = 180/pi*cph(loop_pads)
let ph_chan = 180/pi*cph(loop_chan)
meas ac fc_pads_high when db_pads=0 fall=1
meas ac fc_chan_high when db_chan=0 fall=1
meas ac phc_pads_high find ph_pads when db_pads=0 fall=1
meas ac phc_chan_high find ph_chan when db_chan=0 fall=1
meas ac gain_pads_high_db find db_pads at=1k
meas ac gain_chan_high_db find db_chan at=1k
let fc_pads_high_mhz = fc_pads_high/1e6
let fc_chan_high_mhz = fc_chan_high/1e6
let pm_pads_high = 180 + phc_pads_high
let pm_chan_high = 180 + phc_chan_high
print fc_pads_high_mhz pm_pads_high gain_pads_high_db fc_chan_high_mhz pm_chan_high gain_chan_high_db

* Low range
alter vrange dc = 0
alter vrangeb dc = $&vsupply
op
let offset_pads_low_mv = 1000*(v(xpads.ct) - vsupply/2)
let offset_chan_low_mv = 1000*(v(xchan.ct) - vsupply/2)
let vtrim_low = v(vtp)
let vbn_low = v(xpads.vbn)
let iota_low_ua = -1e6*i(vddc)/2
print offset_pads_low_mv offset_chan_low_mv vtrim_low vbn_low iota_low_ua

ac dec 40 1k 1g
let loop_pads = -v(vop)/v(vtp)
let loop_chan = -v(voc)/v(vtc)
let db_pads = db(loop_pads)
let db_chan = db(loop_chan)
let ph_pads = 180/pi*cph(loop_pads)
let ph_chan = 180/pi*cph(loop_chan)
meas ac fc_pads_low when db_pads=0 fall=1
meas ac fc_chan_low when db_chan=0 fall=1
meas ac phc_pads_low find ph_pads when db_pads=0 fall=1
meas ac phc_chan_low find ph_chan when db_chan=0 fall=1
meas ac gain_pads_low_db find db_pads at=1k
meas ac gain_chan_low_db find db_chan at=1k
let fc_pads_low_mhz = fc_pads_low/1e6
let fc_chan_low_mhz = fc_chan_low/1e6
let pm_pads_low = 180 + phc_pads_low
let pm_chan_low = 180 + phc_chan_low
print fc_pads_low_mhz pm_pads_low gain_pads_low_db fc_chan_low_mhz pm_chan_low gain_chan_low_db

* Worst cases
let pm_worst = min(min(ac1.pm_pads_high, ac1.pm_chan_high), min(pm_pads_low, pm_chan_low))
let fc_worst_mhz = max(max(ac1.fc_pads_high_mhz, ac1.fc_chan_high_mhz), max(fc_pads_low_mhz, fc_chan_low_mhz))
let offset_mv = op1.offset_pads_high_mv
if abs(op1.offset_chan_high_mv) > abs(offset_mv)
  let offset_mv = op1.offset_chan_high_mv
end
if abs(op2.offset_pads_low_mv) > abs(offset_mv)
  let offset_mv = op2.offset_pads_low_mv
end
if abs(op2.offset_chan_low_mv) > abs(offset_mv)
  let offset_mv = op2.offset_chan_low_mv
end
print pm_worst fc_worst_mhz offset_mv

.endc

.end
