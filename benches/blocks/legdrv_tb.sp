Leg gate drivers on the output stage, 0101 data, runs of eight, PRBS7
* ==============================================================================
* legdrv_tb.sp -- leg driver testbench on the real output stage
* ==============================================================================

.include ../include/pad.spice
.include ../include/far_end.spice

* ------------------------------------------------------------------------------
* Rate, levels and bias
* ------------------------------------------------------------------------------

.param ui     = 200p
.param edge   = 25p
.param t0     = 400p
.param hi     = {vdd}
.param nbits  = 96
.param tstop  = {t0 + nbits*ui}
* Reference currents are set above one tenth because the diodes run at a larger
* drain voltage than the stage's sources. They give 6.0 mA at tt.
.param ipref  = 0.645m
.param inref  = 0.636m
.param vlpf0  = 0.95
.param vlnf0  = 0.30
.csparam ui    = {ui}
.csparam t0    = {t0}
.csparam tstop = {tstop}
.csparam vddc  = {vdd}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vss   VSS   0     0
vddo  vddo  VSS   {vdd}
vsso  vsso  VSS   0
vddlp vddlp VSS   {vdd}
vddln vddln VSS   {vdd}
vddr  vddr  VSS   {vdd}
vddb  vddb  VSS   {vdd}

* ------------------------------------------------------------------------------
* Output stage bias, one tenth copies of xmp and of the N sources
* ------------------------------------------------------------------------------

ibp   vbp   VSS   {ipref}
xmbp  vbp   vbp   vddb  vddb  sg13_lv_pmos w=40u l=0.3u ng=4
ibn   vddb  vbn   {inref}
xmbn  vbn   vbn   VSS   VSS   sg13_lv_nmos w=20u l=0.3u ng=4

* Leg driver bias units
ibt   vddb  vbt   50u
xmbt  vbt   vbt   VSS   VSS   sg13_lv_nmos w=2u l=0.5u
ibps  vbps  VSS   50u
xmbps vbps  vbps  vddb  vddb  sg13_lv_pmos w=4u l=0.5u

* Limit-level lines, source impedance of a servo output
vlpfs vlpfsrc VSS {vlpf0}
rlpf  vlpfsrc vlpf  10k
vlnfs vlnfsrc VSS {vlnf0}
rlnf  vlnfsrc vlnf  10k

* ------------------------------------------------------------------------------
* Common-mode trim
* ------------------------------------------------------------------------------
* Ideal slow servo on CT, acceptable in a block testbench only.  rcth holds CT
* at VDD/2 during the limit-level search and is opened for the transient.

vcmref cmref   VSS  {vdd/2}
gcm    VSS     trimint ct cmref 1m
ctrim  trimint VSS  10p
rtrim  trimint VSS  1meg
btrim  vtrim   VSS  v = v(vbn) + v(trimint)
rcth   ct      cmref 1e12

* ------------------------------------------------------------------------------
* Data and previous-bit patterns
* ------------------------------------------------------------------------------
* bits 0-23 1010, 24-31 ones, 32-39 zeros, 40-47 1010, 48-95 PRBS7; bit k spans
* t0 + k*ui to t0 + (k+1)*ui and P is D one bit later

vdpat dpat VSS dc 0 pwl(
+ 0 {hi}  {t0+1*ui-edge/2} {hi} {t0+1*ui+edge/2} 0  {t0+2*ui-edge/2} 0 {t0+2*ui+edge/2} {hi}
+ {t0+3*ui-edge/2} {hi} {t0+3*ui+edge/2} 0  {t0+4*ui-edge/2} 0 {t0+4*ui+edge/2} {hi}  {t0+5*ui-edge/2} {hi} {t0+5*ui+edge/2} 0
+ {t0+6*ui-edge/2} 0 {t0+6*ui+edge/2} {hi}  {t0+7*ui-edge/2} {hi} {t0+7*ui+edge/2} 0  {t0+8*ui-edge/2} 0 {t0+8*ui+edge/2} {hi}
+ {t0+9*ui-edge/2} {hi} {t0+9*ui+edge/2} 0  {t0+10*ui-edge/2} 0 {t0+10*ui+edge/2} {hi}  {t0+11*ui-edge/2} {hi} {t0+11*ui+edge/2} 0
+ {t0+12*ui-edge/2} 0 {t0+12*ui+edge/2} {hi}  {t0+13*ui-edge/2} {hi} {t0+13*ui+edge/2} 0  {t0+14*ui-edge/2} 0 {t0+14*ui+edge/2} {hi}
+ {t0+15*ui-edge/2} {hi} {t0+15*ui+edge/2} 0  {t0+16*ui-edge/2} 0 {t0+16*ui+edge/2} {hi}  {t0+17*ui-edge/2} {hi} {t0+17*ui+edge/2} 0
+ {t0+18*ui-edge/2} 0 {t0+18*ui+edge/2} {hi}  {t0+19*ui-edge/2} {hi} {t0+19*ui+edge/2} 0  {t0+20*ui-edge/2} 0 {t0+20*ui+edge/2} {hi}
+ {t0+21*ui-edge/2} {hi} {t0+21*ui+edge/2} 0  {t0+22*ui-edge/2} 0 {t0+22*ui+edge/2} {hi}  {t0+23*ui-edge/2} {hi} {t0+23*ui+edge/2} 0
+ {t0+24*ui-edge/2} 0 {t0+24*ui+edge/2} {hi}  {t0+32*ui-edge/2} {hi} {t0+32*ui+edge/2} 0  {t0+40*ui-edge/2} 0 {t0+40*ui+edge/2} {hi}
+ {t0+41*ui-edge/2} {hi} {t0+41*ui+edge/2} 0  {t0+42*ui-edge/2} 0 {t0+42*ui+edge/2} {hi}  {t0+43*ui-edge/2} {hi} {t0+43*ui+edge/2} 0
+ {t0+44*ui-edge/2} 0 {t0+44*ui+edge/2} {hi}  {t0+45*ui-edge/2} {hi} {t0+45*ui+edge/2} 0  {t0+46*ui-edge/2} 0 {t0+46*ui+edge/2} {hi}
+ {t0+47*ui-edge/2} {hi} {t0+47*ui+edge/2} 0  {t0+48*ui-edge/2} 0 {t0+48*ui+edge/2} {hi}  {t0+55*ui-edge/2} {hi} {t0+55*ui+edge/2} 0
+ {t0+61*ui-edge/2} 0 {t0+61*ui+edge/2} {hi}  {t0+62*ui-edge/2} {hi} {t0+62*ui+edge/2} 0  {t0+67*ui-edge/2} 0 {t0+67*ui+edge/2} {hi}
+ {t0+69*ui-edge/2} {hi} {t0+69*ui+edge/2} 0  {t0+73*ui-edge/2} 0 {t0+73*ui+edge/2} {hi}  {t0+74*ui-edge/2} {hi} {t0+74*ui+edge/2} 0
+ {t0+75*ui-edge/2} 0 {t0+75*ui+edge/2} {hi}  {t0+76*ui-edge/2} {hi} {t0+76*ui+edge/2} 0  {t0+79*ui-edge/2} 0 {t0+79*ui+edge/2} {hi}
+ {t0+83*ui-edge/2} {hi} {t0+83*ui+edge/2} 0  {t0+85*ui-edge/2} 0 {t0+85*ui+edge/2} {hi}  {t0+86*ui-edge/2} {hi} {t0+86*ui+edge/2} 0
+ {t0+89*ui-edge/2} 0 {t0+89*ui+edge/2} {hi}  {t0+90*ui-edge/2} {hi} {t0+90*ui+edge/2} 0  {t0+91*ui-edge/2} 0 {t0+91*ui+edge/2} {hi}
+ {t0+93*ui-edge/2} {hi} {t0+93*ui+edge/2} 0  {t0+95*ui-edge/2} 0 {t0+95*ui+edge/2} {hi}
+ )
vppat ppat VSS dc 0 pwl(
+ 0 0  {t0+1*ui-edge/2} 0 {t0+1*ui+edge/2} {hi}  {t0+2*ui-edge/2} {hi} {t0+2*ui+edge/2} 0
+ {t0+3*ui-edge/2} 0 {t0+3*ui+edge/2} {hi}  {t0+4*ui-edge/2} {hi} {t0+4*ui+edge/2} 0  {t0+5*ui-edge/2} 0 {t0+5*ui+edge/2} {hi}
+ {t0+6*ui-edge/2} {hi} {t0+6*ui+edge/2} 0  {t0+7*ui-edge/2} 0 {t0+7*ui+edge/2} {hi}  {t0+8*ui-edge/2} {hi} {t0+8*ui+edge/2} 0
+ {t0+9*ui-edge/2} 0 {t0+9*ui+edge/2} {hi}  {t0+10*ui-edge/2} {hi} {t0+10*ui+edge/2} 0  {t0+11*ui-edge/2} 0 {t0+11*ui+edge/2} {hi}
+ {t0+12*ui-edge/2} {hi} {t0+12*ui+edge/2} 0  {t0+13*ui-edge/2} 0 {t0+13*ui+edge/2} {hi}  {t0+14*ui-edge/2} {hi} {t0+14*ui+edge/2} 0
+ {t0+15*ui-edge/2} 0 {t0+15*ui+edge/2} {hi}  {t0+16*ui-edge/2} {hi} {t0+16*ui+edge/2} 0  {t0+17*ui-edge/2} 0 {t0+17*ui+edge/2} {hi}
+ {t0+18*ui-edge/2} {hi} {t0+18*ui+edge/2} 0  {t0+19*ui-edge/2} 0 {t0+19*ui+edge/2} {hi}  {t0+20*ui-edge/2} {hi} {t0+20*ui+edge/2} 0
+ {t0+21*ui-edge/2} 0 {t0+21*ui+edge/2} {hi}  {t0+22*ui-edge/2} {hi} {t0+22*ui+edge/2} 0  {t0+23*ui-edge/2} 0 {t0+23*ui+edge/2} {hi}
+ {t0+24*ui-edge/2} {hi} {t0+24*ui+edge/2} 0  {t0+25*ui-edge/2} 0 {t0+25*ui+edge/2} {hi}  {t0+33*ui-edge/2} {hi} {t0+33*ui+edge/2} 0
+ {t0+41*ui-edge/2} 0 {t0+41*ui+edge/2} {hi}  {t0+42*ui-edge/2} {hi} {t0+42*ui+edge/2} 0  {t0+43*ui-edge/2} 0 {t0+43*ui+edge/2} {hi}
+ {t0+44*ui-edge/2} {hi} {t0+44*ui+edge/2} 0  {t0+45*ui-edge/2} 0 {t0+45*ui+edge/2} {hi}  {t0+46*ui-edge/2} {hi} {t0+46*ui+edge/2} 0
+ {t0+47*ui-edge/2} 0 {t0+47*ui+edge/2} {hi}  {t0+48*ui-edge/2} {hi} {t0+48*ui+edge/2} 0  {t0+49*ui-edge/2} 0 {t0+49*ui+edge/2} {hi}
+ {t0+56*ui-edge/2} {hi} {t0+56*ui+edge/2} 0  {t0+62*ui-edge/2} 0 {t0+62*ui+edge/2} {hi}  {t0+63*ui-edge/2} {hi} {t0+63*ui+edge/2} 0
+ {t0+68*ui-edge/2} 0 {t0+68*ui+edge/2} {hi}  {t0+70*ui-edge/2} {hi} {t0+70*ui+edge/2} 0  {t0+74*ui-edge/2} 0 {t0+74*ui+edge/2} {hi}
+ {t0+75*ui-edge/2} {hi} {t0+75*ui+edge/2} 0  {t0+76*ui-edge/2} 0 {t0+76*ui+edge/2} {hi}  {t0+77*ui-edge/2} {hi} {t0+77*ui+edge/2} 0
+ {t0+80*ui-edge/2} 0 {t0+80*ui+edge/2} {hi}  {t0+84*ui-edge/2} {hi} {t0+84*ui+edge/2} 0  {t0+86*ui-edge/2} 0 {t0+86*ui+edge/2} {hi}
+ {t0+87*ui-edge/2} {hi} {t0+87*ui+edge/2} 0  {t0+90*ui-edge/2} 0 {t0+90*ui+edge/2} {hi}  {t0+91*ui-edge/2} {hi} {t0+91*ui+edge/2} 0
+ {t0+92*ui-edge/2} 0 {t0+92*ui+edge/2} {hi}  {t0+94*ui-edge/2} {hi} {t0+94*ui+edge/2} 0
+ )

bdbpat dbpat VSS v = {vdd} - v(dpat)
bpbpat pbpat VSS v = {vdd} - v(ppat)

* ------------------------------------------------------------------------------
* Rail buffers, last inverters of the pre-driver
* ------------------------------------------------------------------------------

xbdp  d     dbpat vddr  vddr  sg13_lv_pmos w=48u l=0.13u ng=8
xbdn  d     dbpat VSS   VSS   sg13_lv_nmos w=24u l=0.13u ng=4
xbdbp db    dpat  vddr  vddr  sg13_lv_pmos w=48u l=0.13u ng=8
xbdbn db    dpat  VSS   VSS   sg13_lv_nmos w=24u l=0.13u ng=4
xbpp  p     pbpat vddr  vddr  sg13_lv_pmos w=48u l=0.13u ng=8
xbpn  p     pbpat VSS   VSS   sg13_lv_nmos w=24u l=0.13u ng=4
xbpbp pb    ppat  vddr  vddr  sg13_lv_pmos w=48u l=0.13u ng=8
xbpbn pb    ppat  VSS   VSS   sg13_lv_nmos w=24u l=0.13u ng=4

xwd   d     VSS   cparasitic c=30f
xwdb  db    VSS   cparasitic c=30f
xwp   p     VSS   cparasitic c=30f
xwpb  pb    VSS   cparasitic c=30f

* ------------------------------------------------------------------------------
* Leg drivers
* ------------------------------------------------------------------------------

xlpa  vddlp VSS gpa d  db p  pb vlpf vbt  legdrv_p
xlpb  vddlp VSS gpb db d  pb p  vlpf vbt  legdrv_p
xlna  vddln VSS gna db d  pb p  vlnf vbps legdrv_n
xlnb  vddln VSS gnb d  db p  pb vlnf vbps legdrv_n

xwgpa gpa   VSS   cparasitic c=20f
xwgpb gpb   VSS   cparasitic c=20f
xwgna gna   VSS   cparasitic c=20f
xwgnb gnb   VSS   cparasitic c=20f

* ------------------------------------------------------------------------------
* Output stage and reference load
* ------------------------------------------------------------------------------

xout  vddo vsso outp outn ct vbp vbn vtrim vbn gpa gpb gna gnb outstage
xpadp outp linep pad_package
xpadn outn linen pad_package
xfar  linep linen far_end

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
save v(gpa) v(gpb) v(gna) v(gnb) v(d) v(db) v(p) v(pb) v(outp) v(outn) v(ct)
save v(xout.top) v(xout.bot) v(vlpf) v(vlnf) v(vtrim) v(vlpfsrc) v(vlnfsrc)
save vddo#branch vsso#branch vddlp#branch vddln#branch vddr#branch
save v(xlpa.data) v(xlpa.fullon) v(xlpa.limitb) v(xlpb.data) v(xlpb.fullon)
save v(xlnb.datab) v(xlnb.fullonb) v(xlnb.limit) v(xlna.datab) v(xlna.fullonb)
save v(xlpa.fd) v(xlnb.fd)
let vh = vddc

* Held transition state (D = 1, P = 0), CT held and trim at VBN
alter @rcth[resistance] = 1
alter @gcm[gain] = 0
alter @vdpat[dc] = $&vh
alter @vppat[dc] = 0
op
let it_p = -vddo#branch
let it_n = vsso#branch
let mis_p = -2/3*it_p
let is_n = 2/3*it_n
set it_p = "$&it_p"
set it_n = "$&it_n"
set mis_p = "$&mis_p"
set is_n = "$&is_n"
set vh = "$&vh"

* Held repeated state (D = 1, P = 1), limit-level search
alter @vppat[dc] = $&vh
repeat 2
  dc vlpfs 0.5 1.4 0.01
  meas dc vlpf_hit find v(vlpfsrc) when vddo#branch=$mis_p
  set vlpf_x = "$&vlpf_hit"
  alter @vlpfs[dc] = $vlpf_x
  dc vlnfs -0.3 0.8 0.01
  meas dc vlnf_hit find v(vlnfsrc) when vsso#branch=$is_n
  set vlnf_x = "$&vlnf_hit"
  alter @vlnfs[dc] = $vlnf_x
end
op
let is_p = -vddo#branch
let is_n = vsso#branch
let vlp_dc = v(gpa)
let vln_dc = v(gnb)
let top_dc = v(xout.top)
let bot_dc = v(xout.bot)

echo
echo "---- limit-level search ----"
echo "it_p = $it_p"
echo "it_n = $it_n"
echo "vlpf = $vlpf_x"
echo "vlnf = $vlnf_x"
print is_p is_n vlp_dc vln_dc top_dc bot_dc

* Transient from the transition state
alter @rcth[resistance] = 1e12
alter @gcm[gain] = 1m
alter @vppat[dc] = 0
tran 1p $&tstop

let ui = ui
let t0 = t0
let vh = vddc
let vm = vh/2
let tb = t0 + 1.5*ui
meas tran tdr when v(d)=$&vm rise=1 td=$&tb
let tdr = tdr - t0 - 2*ui

* Leg gate levels, mid-bit in 0101 data and settled references
let tm21 = t0 + 21.5*ui + tdr
let tm22 = t0 + 22.5*ui + tdr
let tz22 = t0 + 22.95*ui
let tm25 = t0 + 25.5*ui + tdr
let tm31 = t0 + 31.5*ui + tdr
let tm39 = t0 + 39.5*ui + tdr
meas tran gpa_off    find v(gpa) at=$&tm21
meas tran gpa_off_rn find v(gpa) at=$&tm39
meas tran gpa_on     find v(gpa) at=$&tm22
meas tran gpa_on_end find v(gpa) at=$&tz22
meas tran gpa_lim1   find v(gpa) at=$&tm25
meas tran gpa_lim    find v(gpa) at=$&tm31
meas tran gnb_off    find v(gnb) at=$&tm21
meas tran gnb_off_rn find v(gnb) at=$&tm39
meas tran gnb_on     find v(gnb) at=$&tm22
meas tran gnb_on_end find v(gnb) at=$&tz22
meas tran gnb_lim1   find v(gnb) at=$&tm25
meas tran gnb_lim    find v(gnb) at=$&tm31

* Rail edges
let tb = t0 + 21.5*ui
meas tran te22 when v(d)=$&vm rise=1 td=$&tb
let tb = t0 + 22.5*ui
meas tran te23 when v(d)=$&vm fall=1 td=$&tb
let tb = t0 + 24.5*ui
meas tran te25p when v(pb)=$&vm fall=1 td=$&tb
meas tran te25n when v(p)=$&vm rise=1 td=$&tb
let tb = t0 + 31.5*ui
meas tran te32 when v(d)=$&vm fall=1 td=$&tb
let tb = t0 + 39.5*ui
meas tran te40 when v(d)=$&vm rise=1 td=$&tb

* Settling of GPA to 50 mV of each level
let x = gpa_on_end + 0.05
meas tran tg1 when v(gpa)=$&x fall=1 td=$&te22
let gpa_t_on = tg1 - te22
let x = gpa_off_rn - 0.05
meas tran tg2 when v(gpa)=$&x rise=1 td=$&te23
let gpa_t_off = tg2 - te23
let x = gpa_lim - 0.05
meas tran tg3 when v(gpa)=$&x rise=1 td=$&te25p
let gpa_t_lim = tg3 - te25p
let x = gpa_off_rn - 0.05
meas tran tg4 when v(gpa)=$&x rise=1 td=$&te32
let gpa_t_limoff = tg4 - te32
let x = gpa_on_end + 0.05
meas tran tg5 when v(gpa)=$&x fall=1 td=$&te40
let gpa_t_on_rn = tg5 - te40

* Settling of GNB to 50 mV of each level
let x = gnb_on_end - 0.05
meas tran tg6 when v(gnb)=$&x rise=1 td=$&te22
let gnb_t_on = tg6 - te22
let x = gnb_off_rn + 0.05
meas tran tg7 when v(gnb)=$&x fall=1 td=$&te23
let gnb_t_off = tg7 - te23
let x = gnb_lim + 0.05
meas tran tg8 when v(gnb)=$&x fall=1 td=$&te25n
let gnb_t_lim = tg8 - te25n
let x = gnb_off_rn + 0.05
meas tran tg9 when v(gnb)=$&x fall=1 td=$&te32
let gnb_t_limoff = tg9 - te32
let x = gnb_on_end - 0.05
meas tran tg10 when v(gnb)=$&x rise=1 td=$&te40
let gnb_t_on_rn = tg10 - te40

* Decoded levels, delay from the rail edge to mid-rail
meas tran tq1 when v(xlpa.fullon)=$&vm rise=1 td=$&te22
meas tran tq2 when v(xlpa.data)=$&vm rise=1 td=$&te22
meas tran tq3 when v(xlpa.data)=$&vm fall=1 td=$&te23
meas tran tq4 when v(xlpa.fullon)=$&vm fall=1 td=$&te23
meas tran tq5 when v(xlpa.limitb)=$&vm fall=1 td=$&te25p
meas tran tq6 when v(xlpa.fullon)=$&vm fall=1 td=$&te25p
meas tran tq7 when v(xlpa.data)=$&vm fall=1 td=$&te32
meas tran tq8 when v(xlpb.fullon)=$&vm rise=1 td=$&te32
let dp_on      = tq1 - te22
let dp_data_r  = tq2 - te22
let dp_data_f  = tq3 - te23
let dp_on_f    = tq4 - te23
let dp_limit   = tq5 - te25p
let dp_on_lim  = tq6 - te25p
let dp_off_run = tq7 - te32
let dp_arrive  = tq8 - te32
meas tran tq11 when v(xlnb.fullonb)=$&vm fall=1 td=$&te22
meas tran tq12 when v(xlnb.datab)=$&vm fall=1 td=$&te22
meas tran tq13 when v(xlnb.datab)=$&vm rise=1 td=$&te23
meas tran tq14 when v(xlnb.fullonb)=$&vm rise=1 td=$&te23
meas tran tq15 when v(xlnb.limit)=$&vm rise=1 td=$&te25n
meas tran tq16 when v(xlnb.fullonb)=$&vm rise=1 td=$&te25n
meas tran tq17 when v(xlnb.datab)=$&vm rise=1 td=$&te32
meas tran tq18 when v(xlna.fullonb)=$&vm fall=1 td=$&te32
let dn_on      = tq11 - te22
let dn_data_f  = tq12 - te22
let dn_data_r  = tq13 - te23
let dn_on_r    = tq14 - te23
let dn_limit   = tq15 - te25n
let dn_on_lim  = tq16 - te25n
let dn_off_run = tq17 - te32
let dn_arrive  = tq18 - te32
let handover_p = dp_off_run - dp_arrive
let handover_n = dn_off_run - dn_arrive

* Follower drain in the limit state
meas tran fd_p find v(xlpa.fd) at=$&tm31
meas tran fd_n find v(xlnb.fd) at=$&tm31
let fd_p_drop = vh - fd_p

* Kick past the limit level when TOP and BOT move, and its recovery
let tk = te25p + ui
meas tran gpa_peak max v(gpa) from=$&te25p to=$&tk
let gpa_kick = gpa_peak - gpa_lim
let tk = te25n + ui
meas tran gnb_dip min v(gnb) from=$&te25n to=$&tk
let gnb_kick = gnb_lim - gnb_dip
let tk = t0 + 31.9*ui
let gpa_t_kick = 0
if gpa_kick > 0.05
  let x = gpa_lim + 0.05
  meas tran tg11 when v(gpa)=$&x fall=last from=$&te25p to=$&tk
  let gpa_t_kick = tg11 - te25p
end
let gnb_t_kick = 0
if gnb_kick > 0.05
  let x = gnb_lim - 0.05
  meas tran tg12 when v(gnb)=$&x rise=last from=$&te25n to=$&tk
  let gnb_t_kick = tg12 - te25n
end

* Output latency and bit levels, mean over the middle 40% of each bit
let dout = v(outp) - v(outn)
meas tran tx when dout=0 rise=1 td=$&te22
let lat = tx - t0 - 22*ui
let k = 20
compose lev values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
while k < 43
  let ta = t0 + (k + 0.3)*ui + lat
  let tz = t0 + (k + 0.7)*ui + lat
  meas tran lk avg dout from=$&ta to=$&tz
  let lev[k] = lk
  let k = k + 1
end
let swing_0101   = lev[22] - lev[23]
let swing_first  = lev[24] - lev[23]
let swing_runend = lev[40] - lev[32]
let swing_last   = lev[31] - lev[39]
let swing_second = lev[25] - lev[33]
let emph_db      = 20*log10(swing_runend/swing_last)
let emph_0101_db = 20*log10(swing_0101/swing_last)

* Stage nodes and source currents by state, aligned to the leg gates
meas tran tgl when v(gpa)=$&vm fall=1 td=$&te22
let lgt = tgl - t0 - 22*ui
let ta = t0 + 22.3*ui + lgt
let tz = t0 + 22.7*ui + lgt
meas tran top_tr avg v(xout.top) from=$&ta to=$&tz
meas tran bot_tr avg v(xout.bot) from=$&ta to=$&tz
meas tran imp_tr avg vddo#branch from=$&ta to=$&tz
meas tran imn_tr avg vsso#branch from=$&ta to=$&tz
let ta = t0 + 31.3*ui + lgt
let tz = t0 + 31.7*ui + lgt
meas tran top_rep avg v(xout.top) from=$&ta to=$&tz
meas tran bot_rep avg v(xout.bot) from=$&ta to=$&tz
meas tran imp_rep avg vddo#branch from=$&ta to=$&tz
meas tran imn_rep avg vsso#branch from=$&ta to=$&tz
let ta = t0 + 8*ui
let tz = t0 + 24*ui
meas tran imp_dip max vddo#branch from=$&ta to=$&tz
meas tran imn_dip min vsso#branch from=$&ta to=$&tz
let imp_dip = -imp_dip
let imp_tr  = -imp_tr
let imp_rep = -imp_rep
let ratio_p = imp_rep/imp_tr
let ratio_n = imn_rep/imn_tr

* Supply currents
let ta = t0 + 8*ui
let tz = t0 + 24*ui
meas tran ilp_0101 avg vddlp#branch from=$&ta to=$&tz
meas tran iln_0101 avg vddln#branch from=$&ta to=$&tz
let ta = t0 + 24*ui
let tz = t0 + 40*ui
meas tran ilp_runs avg vddlp#branch from=$&ta to=$&tz
meas tran iln_runs avg vddln#branch from=$&ta to=$&tz
let ta = t0 + 48*ui
let tz = t0 + 96*ui
meas tran ilp_prbs avg vddlp#branch from=$&ta to=$&tz
meas tran iln_prbs avg vddln#branch from=$&ta to=$&tz
meas tran irail_prbs avg vddr#branch from=$&ta to=$&tz
let ilp_0101 = -ilp_0101
let iln_0101 = -iln_0101
let ilp_runs = -ilp_runs
let iln_runs = -iln_runs
let ilp_prbs = -ilp_prbs
let iln_prbs = -iln_prbs
let irail_prbs = -irail_prbs

* Limit-level lines and common mode
let ta = t0 + 8*ui
let tz = t0 + 96*ui
meas tran vlpf_max max v(vlpf) from=$&ta to=$&tz
meas tran vlpf_min min v(vlpf) from=$&ta to=$&tz
meas tran vlnf_max max v(vlnf) from=$&ta to=$&tz
meas tran vlnf_min min v(vlnf) from=$&ta to=$&tz
meas tran ct_max max v(ct) from=$&ta to=$&tz
meas tran ct_min min v(ct) from=$&ta to=$&tz
let vlpf_pp = vlpf_max - vlpf_min
let vlnf_pp = vlnf_max - vlnf_min

echo
echo "---- gate levels ----"
print gpa_off gpa_off_rn gpa_on gpa_on_end gpa_lim1 gpa_lim
print gnb_off gnb_off_rn gnb_on gnb_on_end gnb_lim1 gnb_lim
echo "---- gate settling to 50 mV after the rail edge ----"
print gpa_t_on gpa_t_off gpa_t_lim gpa_t_limoff gpa_t_on_rn
print gnb_t_on gnb_t_off gnb_t_lim gnb_t_limoff gnb_t_on_rn
print gpa_kick gpa_t_kick gnb_kick gnb_t_kick
echo "---- decoded levels, rail edge to mid-rail ----"
print dp_on dp_data_r dp_data_f dp_on_f dp_limit dp_on_lim dp_off_run dp_arrive handover_p
print dn_on dn_data_f dn_data_r dn_on_r dn_limit dn_on_lim dn_off_run dn_arrive handover_n
print fd_p_drop fd_n
echo "---- output ----"
print lat swing_0101 swing_first swing_runend swing_second swing_last emph_db emph_0101_db
echo "---- output stage ----"
print lgt top_tr top_rep bot_tr bot_rep imp_tr imp_rep ratio_p imn_tr imn_rep ratio_n imp_dip imn_dip
echo "---- supplies and lines ----"
print ilp_0101 ilp_runs ilp_prbs iln_0101 iln_runs iln_prbs irail_prbs
print vlpf_min vlpf_max vlpf_pp vlnf_min vlnf_max vlnf_pp ct_min ct_max

* ------------------------------------------------------------------------------
* Ratio of held currents that gives 3.52 dB in the transient
* ------------------------------------------------------------------------------
* The first transition after a run is boosted by the charge on TOP and BOT, so
* the ratio IS/IT that gives 3.52 dB is searched by secant on the measured
* de-emphasis, re-running the held-state search at each step.

let r_a = 2/3
let e_a = emph_db
set r_a = "$&r_a"
set e_a = "$&e_a"
let r_b = r_a*10^((e_a - 3.52)/20)
set r_b = "$&r_b"
set r_x = "$&r_b"
set n_search = 0
repeat 3
  let r = $r_x
  let mis_p = -r*$it_p
  let is_n = r*$it_n
  set mis_p = "$&mis_p"
  set is_n = "$&is_n"
  alter @rcth[resistance] = 1
  alter @gcm[gain] = 0
  alter @vppat[dc] = $vh
  repeat 2
    dc vlpfs 0.5 1.4 0.01
    meas dc vlpf_hit find v(vlpfsrc) when vddo#branch=$mis_p
    set vlpf_y = "$&vlpf_hit"
    alter @vlpfs[dc] = $vlpf_y
    dc vlnfs -0.3 0.8 0.01
    meas dc vlnf_hit find v(vlnfsrc) when vsso#branch=$is_n
    set vlnf_y = "$&vlnf_hit"
    alter @vlnfs[dc] = $vlnf_y
  end
  alter @rcth[resistance] = 1e12
  alter @gcm[gain] = 1m
  alter @vppat[dc] = 0
  tran 1p $&tstop
  let ui = ui
  let t0 = t0
  let vm = $vh/2
  let dout = v(outp) - v(outn)
  let tb = t0 + 21.5*ui
  meas tran te22 when v(d)=$&vm rise=1 td=$&tb
  meas tran tx when dout=0 rise=1 td=$&te22
  let lat = tx - t0 - 22*ui
  let ta = t0 + 31.3*ui + lat
  let tz = ta + 0.4*ui
  meas tran l31 avg dout from=$&ta to=$&tz
  let ta = t0 + 32.3*ui + lat
  let tz = ta + 0.4*ui
  meas tran l32 avg dout from=$&ta to=$&tz
  let ta = t0 + 39.3*ui + lat
  let tz = ta + 0.4*ui
  meas tran l39 avg dout from=$&ta to=$&tz
  let ta = t0 + 40.3*ui + lat
  let tz = ta + 0.4*ui
  meas tran l40 avg dout from=$&ta to=$&tz
  let e_x = 20*log10((l40 - l32)/(l31 - l39))
  let sw_last = l31 - l39
  let sw_runend = l40 - l32
  set e_b = "$&e_x"
  set sw_last_x = "$&sw_last"
  set sw_runend_x = "$&sw_runend"
  set vlpf_x35 = "$vlpf_y"
  set vlnf_x35 = "$vlnf_y"
  set r_x35 = "$r_x"
  let r_n = $r_b + ($r_b - $r_a)*(3.52 - $e_b)/($e_b - $e_a)
  set r_a = "$r_b"
  set e_a = "$e_b"
  set r_b = "$&r_n"
  set r_x = "$&r_n"
end

echo
echo "---- 3.52 dB point ----"
echo "ratio_35 = $r_x35"
echo "vlpf_35 = $vlpf_x35"
echo "vlnf_35 = $vlnf_x35"
echo "emph_35_db = $e_a"
echo "swing_last_35 = $sw_last_x"
echo "swing_runend_35 = $sw_runend_x"

.endc

.end
