Pre-driver on two CML flip-flops, PRBS7 at 5 Gb/s
* ==============================================================================
* predrv_tb.sp -- pre-driver block testbench, PRBS7 at 5 Gb/s
* ==============================================================================

.include ../../cells/cmldff.spice
.include ../patterns/prbs7_5g.pwl

* ------------------------------------------------------------------------------
* Rate and levels
* ------------------------------------------------------------------------------

.param ui    = 200p
.param t0    = 1000p
.param nbits = 147
.param edge  = 20p
.param hi    = {vdd}
.param lo    = {vdd-0.4}
.param tstop = {t0+(nbits+3)*ui}
.csparam ui    = {ui}
.csparam t0    = {t0}
.csparam tstop = {tstop}
.csparam vsup  = {vdd}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vss   VSS   0   0
vddff vddff VSS {vdd}
vddck vddck VSS {vdd}
vddpd vddpd VSS {vdd}
vddx  vddx  VSS {vdd}
vddld vddld VSS {vdd}

ibias vddx vbt 50u
xmbias vbt vbt VSS VSS sg13_lv_nmos w=2u l=0.5u

* ------------------------------------------------------------------------------
* Pin sources, 50 ohm
* ------------------------------------------------------------------------------

* PAT steps between 0 and 1, bit k from t0 + k*ui to t0 + (k+1)*ui
edp dpsrc VSS vol='{lo} + 0.4*v(PAT)'
edn dnsrc VSS vol='{hi} - 0.4*v(PAT)'
rdp dpsrc dinp 50
rdn dnsrc dinn 50

vckp ckpsrc VSS pulse({lo} {hi} {ui/2-edge/2} {edge} {edge} {ui/2-edge} {ui})
vckn cknsrc VSS pulse({hi} {lo} {ui/2-edge/2} {edge} {edge} {ui/2-edge} {ui})
rckp ckpsrc ckp 50
rckn cknsrc ckn 50

* ------------------------------------------------------------------------------
* Clock buffer, flip-flops and pre-driver
* ------------------------------------------------------------------------------

xckbuf vddck VSS ckp  ckn  ckop ckon vbt ckbuf
xff1   vddff VSS dinp dinn ckop ckon q1p q1n vbt cmldff
xff2   vddff VSS q1p  q1n  ckop ckon q2p q2n vbt cmldff
xpre   vddpd VSS q1p  q1n  q2p  q2n  d db p pb vbt predrv

* Flip-flop wires
xw1p q1p VSS cparasitic c=15f
xw1n q1n VSS cparasitic c=15f
xw2p q2p VSS cparasitic c=15f
xw2n q2n VSS cparasitic c=15f

* Held latches settle balanced at the operating point without a start state
.nodeset v(xff1.mqp)=0.8 v(xff1.mqn)=1.2 v(q1p)=0.8 v(q1n)=1.2
.nodeset v(xff2.mqp)=0.8 v(xff2.mqn)=1.2 v(q2p)=0.8 v(q2n)=1.2

* ------------------------------------------------------------------------------
* Rail loads, the leg-driver decode gates and wire on each
* ------------------------------------------------------------------------------

* D and DB drive 23u NMOS and 42u PMOS of leg-driver decode gates, P and PB 16u
* and 28u, each as tied gate capacitance here.
xldn1 VSS   d     VSS   VSS   sg13_lv_nmos w=23u  l=0.13u ng=23
xldp1 vddld d     vddld vddld sg13_lv_pmos w=42u  l=0.13u ng=21
xldw1 d     VSS   cparasitic c=30f
xldn2 VSS   db    VSS   VSS   sg13_lv_nmos w=23u  l=0.13u ng=23
xldp2 vddld db    vddld vddld sg13_lv_pmos w=42u  l=0.13u ng=21
xldw2 db    VSS   cparasitic c=30f
xldn3 VSS   p     VSS   VSS   sg13_lv_nmos w=16u  l=0.13u ng=8
xldp3 vddld p     vddld vddld sg13_lv_pmos w=28u  l=0.13u ng=14
xldw3 p     VSS   cparasitic c=30f
xldn4 VSS   pb    VSS   VSS   sg13_lv_nmos w=16u  l=0.13u ng=8
xldp4 vddld pb    vddld vddld sg13_lv_pmos w=28u  l=0.13u ng=14
xldw4 pb    VSS   cparasitic c=30f

* ------------------------------------------------------------------------------
* Input capacitance, doubler against a plain pair of the same transconductance
* ------------------------------------------------------------------------------

* The plain pair has the doubler's devices at the doubler's current a device,
* so both have the same transconductance, and both drive the doubler's loads.
* The inputs sit at the reference level, which the transient checks against
* the flip-flop common mode. The held copies give the transconductance.
vddac vddac VSS {vdd}
xrefac vddac VSS vrefac vbt predrv_reference
ecmp  cmp   VSS vrefac VSS 1
ecmn  cmn   VSS vrefac VSS 1

* Doubler, loaded and held
vdlp  cmp   dlp   dc 0 ac -0.5
vdln  cmn   dln   dc 0 ac 0.5
xdbl  vddac VSS dlp dln dlop dlon vrefac vbt predrv_doubler
vdhp  cmp   dhp   dc 0 ac -0.5
vdhn  cmn   dhn   dc 0 ac 0.5
vdop  vddac dhop  dc 0.26
vdon  vddac dhon  dc 0.26
xdblh vddac VSS dhp dhn dhop dhon vrefac vbt predrv_doubler

* Plain pair, loaded and held
vplp  cmp   plp   dc 0 ac -0.5
vpln  cmn   pln   dc 0 ac 0.5
xrpp  vddac plop  VSS rppd w=1u l=4.7u b=0
xrpn  vddac plon  VSS rppd w=1u l=4.7u b=0
xwpp  plop  VSS   cparasitic c=5f
xwpn  plon  VSS   cparasitic c=5f
xmp1  plon  plp   pls   VSS sg13_lv_nmos w=4u l=0.13u ng=2
xmp2  plop  pln   pls   VSS sg13_lv_nmos w=4u l=0.13u ng=2
xmp3  pls   vbt   VSS   VSS sg13_lv_nmos w=8u l=0.5u ng=4
vphp  cmp   php   dc 0 ac -0.5
vphn  cmn   phn   dc 0 ac 0.5
vpop  vddac phop  dc 0.26
vpon  vddac phon  dc 0.26
xmh1  phon  php   phs   VSS sg13_lv_nmos w=4u l=0.13u ng=2
xmh2  phop  phn   phs   VSS sg13_lv_nmos w=4u l=0.13u ng=2
xmh3  phs   vbt   VSS   VSS sg13_lv_nmos w=8u l=0.5u ng=4

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* The print step is also the largest step. At 2 ps the widths and delays stay
* within 0.1 ps of a 0.5 ps run, for a quarter of the CPU time.
.tran 2p {tstop}

.control
run

let vmid = vsup/2
let v20  = 0.2*vsup
let v80  = 0.8*vsup
let ui   = ui
let t0   = t0
let tend = tstop
compose bits values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 0 1 0
let nbits = length(bits)

* ------------------------------------------------------------------------------
* Every data edge: delay, edge time, D/DB skew, isolated bit width
* ------------------------------------------------------------------------------

* Latency from the fall after the first long run, to open each edge's search
let tck  = t0 + 23*ui + ui/2
let tckp = tck + ui
meas tran tlatd when v(d)=$&vmid td=$&tck  fall=1
meas tran tlatp when v(p)=$&vmid td=$&tckp fall=1
let leadd = tlatd - tck - ui/2
let leadp = tlatp - tckp - ui/2
let lat   = leadd + ui/2

let nedge  = 0
let nrise  = 0
let nfall  = 0
let tdsum  = 0
let tdmin  = 1
let tdmax  = 0
let tpsum  = 0
let tpmin  = 1
let tpmax  = 0
let trdsum = 0
let trdmax = 0
let tfdsum = 0
let tfdmax = 0
let trpmax = 0
let tfpmax = 0
let skdrise = 0
let skdfall = 0
let skdmax  = 0
let skpmax  = 0
let pw1min = 1
let pw1max = 0
let pw0min = 1
let pw0max = 0
let pwp1min = 1
let pwp1max = 0
let pwp0min = 1
let pwp0max = 0
let kprev = -10
let tprev = 0
let tprevp = 0

* Skip the flip-flops' start-up
let k = 4
while k < nbits
  if bits[k] ne bits[k-1]
    let tck  = t0 + k*ui + ui/2
    let tckp = tck + ui
    let twd  = tck + leadd
    let twp  = tckp + leadp
    if bits[k] > 0.5
      meas tran xd  when v(d)=$&vmid  td=$&twd  rise=1
      meas tran xdb when v(db)=$&vmid td=$&twd  fall=1
      meas tran xp  when v(p)=$&vmid  td=$&twp rise=1
      meas tran xpb when v(pb)=$&vmid td=$&twp fall=1
      meas tran ed  trig v(d) val=$&v20 td=$&twd  rise=1 targ v(d) val=$&v80 td=$&twd  rise=1
      meas tran ep  trig v(p) val=$&v20 td=$&twp rise=1 targ v(p) val=$&v80 td=$&twp rise=1
      let trdsum  = trdsum + ed
      let trdmax  = max(trdmax, ed)
      let trpmax  = max(trpmax, ep)
      let skdrise = skdrise + xd - xdb
      let nrise   = nrise + 1
    else
      meas tran xd  when v(d)=$&vmid  td=$&twd  fall=1
      meas tran xdb when v(db)=$&vmid td=$&twd  rise=1
      meas tran xp  when v(p)=$&vmid  td=$&twp fall=1
      meas tran xpb when v(pb)=$&vmid td=$&twp rise=1
      meas tran ed  trig v(d) val=$&v80 td=$&twd  fall=1 targ v(d) val=$&v20 td=$&twd  fall=1
      meas tran ep  trig v(p) val=$&v80 td=$&twp fall=1 targ v(p) val=$&v20 td=$&twp fall=1
      let tfdsum  = tfdsum + ed
      let tfdmax  = max(tfdmax, ed)
      let tfpmax  = max(tfpmax, ep)
      let skdfall = skdfall + xd - xdb
      let nfall   = nfall + 1
    end
    let dd = xd - tck
    let dp = xp - tckp
    let tdsum  = tdsum + dd
    let tdmin  = min(tdmin, dd)
    let tdmax  = max(tdmax, dd)
    let tpsum  = tpsum + dp
    let tpmin  = min(tpmin, dp)
    let tpmax  = max(tpmax, dp)
    let skdmax = max(skdmax, abs(xd - xdb))
    let skpmax = max(skpmax, abs(xp - xpb))
    if k - kprev = 1
      let width  = xd - tprev - ui
      let widthp = xp - tprevp - ui
      if bits[kprev] > 0.5
        let pw1min  = min(pw1min, width)
        let pw1max  = max(pw1max, width)
        let pwp1min = min(pwp1min, widthp)
        let pwp1max = max(pwp1max, widthp)
      else
        let pw0min  = min(pw0min, width)
        let pw0max  = max(pw0max, width)
        let pwp0min = min(pwp0min, widthp)
        let pwp0max = max(pwp0max, widthp)
      end
    end
    let kprev  = k
    let tprev  = xd
    let tprevp = xp
    let nedge = nedge + 1
  end
  let k = k + 1
end
let tdmean  = tdsum/nedge
let tpmean  = tpsum/nedge
let trdmean = trdsum/nrise
let tfdmean = tfdsum/nfall
let skdrise = skdrise/nrise
let skdfall = skdfall/nfall

* ------------------------------------------------------------------------------
* Bit check and levels at the centre of every bit
* ------------------------------------------------------------------------------

let errd = 0
let errp = 0
let dhi  = 2
let dlo  = -1
let dbhi = 2
let dblo = -1
let phi  = 2
let plo  = -1
let pbhi = 2
let pblo = -1
let k = 4
while k < nbits - 1
  let tsd = t0 + k*ui + ui + lat
  let tsp = tsd + ui + leadp - leadd
  meas tran sd  find v(d)  at=$&tsd
  meas tran sdb find v(db) at=$&tsd
  meas tran sp  find v(p)  at=$&tsp
  meas tran spb find v(pb) at=$&tsp
  if bits[k] > 0.5
    let dhi  = min(dhi, sd)
    let dblo = max(dblo, sdb)
    let phi  = min(phi, sp)
    let pblo = max(pblo, spb)
    if sd < vmid
      let errd = errd + 1
    end
    if sp < vmid
      let errp = errp + 1
    end
  else
    let dlo  = max(dlo, sd)
    let dbhi = min(dbhi, sdb)
    let plo  = max(plo, sp)
    let pbhi = min(pbhi, spb)
    if sd > vmid
      let errd = errd + 1
    end
    if sp > vmid
      let errp = errp + 1
    end
  end
  let k = k + 1
end
let nchecked = nbits - 5

* ------------------------------------------------------------------------------
* Supply current
* ------------------------------------------------------------------------------

* Both chains hold high after bits 16 to 22 and low after bits 24 to 28
let tfrom = t0 + 2*ui
let thi1 = t0 + 16*ui + ui + lat
let thi2 = t0 + 23*ui + ui/2 + lat
let tlo1 = t0 + 24*ui + ui + lat
let tlo2 = t0 + 29*ui + ui/2 + lat
meas tran ipall avg i(vddpd) from=$&tfrom to=$&tend
meas tran iphi  avg i(vddpd) from=$&thi1 to=$&thi2
meas tran iplo  avg i(vddpd) from=$&tlo1 to=$&tlo2
meas tran iffa  avg i(vddff) from=$&tfrom to=$&tend
let ipredrv = -ipall
let istatic = -(iphi + iplo)/2
let idyn    = ipredrv - istatic
let start1  = v(q1p)[0] - v(q1n)[0]

* ------------------------------------------------------------------------------
* Doubler reference and tail headroom
* ------------------------------------------------------------------------------

meas tran vcmff avg v(q1p) from=$&tfrom to=$&tend
meas tran vcmfn avg v(q1n) from=$&tfrom to=$&tend
meas tran vref  avg v(xpre.vref) from=$&tfrom to=$&tend
meas tran vtda  min v(xpre.xdata.xdbl.sa) from=$&tfrom to=$&tend
meas tran vtdb  min v(xpre.xdata.xdbl.sb) from=$&tfrom to=$&tend
meas tran vtpa  min v(xpre.xprev.xdbl.sa) from=$&tfrom to=$&tend
meas tran vtpb  min v(xpre.xprev.xdbl.sb) from=$&tfrom to=$&tend
let vcm_ff     = (vcmff + vcmfn)/2
let vref_error = vref - vcm_ff
let vtail_min  = min(min(vtda, vtdb), min(vtpa, vtpb))
let start2  = v(q2p)[0] - v(q2n)[0]

echo
echo "---- results ----"
print dhi dlo dbhi dblo phi plo pbhi pblo
print trdmean trdmax tfdmean tfdmax trpmax tfpmax
print tdmean tdmin tdmax tpmean tpmin tpmax
print skdrise skdfall skdmax skpmax
print pw1min pw1max pw0min pw0max
print pwp1min pwp1max pwp0min pwp0max
print vcm_ff vref vref_error vtail_min
print ipredrv istatic idyn
print errd errp nchecked nedge start1 start2 lat

* ------------------------------------------------------------------------------
* Input capacitance at 2.5 GHz
* ------------------------------------------------------------------------------

* Each input moves by 0.5 V against the other, so C = Im(I)/(2 pi f 0.5 V)
* from the current of its source.
ac lin 1 2.5g 2.5g
let omega     = 2*pi*2.5e9
let cin_d     = real(imag(i(vdlp))/(omega*0.5))
let cin_p     = real(imag(i(vplp))/(omega*0.5))
let cin_ratio = cin_d/cin_p
let cin_doubler_ff = cin_d*1e15
let cin_plain_ff   = cin_p*1e15
let gm_doubler_ms  = real(i(vdon) - i(vdop))*1e3
let gm_plain_ms    = real(i(vpon) - i(vpop))*1e3
let gain_doubler   = mag(v(dlop) - v(dlon))
print cin_doubler_ff cin_plain_ff cin_ratio gm_doubler_ms gm_plain_ms gain_doubler
.endc

.end
