Output stage alone in both held transition states, 100 ohm load
* ==============================================================================
* outstage_tb.sp -- output stage swing into 100 ohm
* ==============================================================================

.include include/far_end.spice

* ------------------------------------------------------------------------------
* One held state with its own bias
* ------------------------------------------------------------------------------
* VBP and VBN come from 150 uA into one finger of MP and of MN, each with the
* bias block's drain resistor so that the finger runs at its stage device's
* VDS, which gives IT = 6 mA. The trim halves share VBN, so the N side carries
* IT too. CT is held at VDD/2 from the bench, where the product's OTA holds it,
* and takes the small difference of the two sides.

.subckt heldstate SUPPLY VSS GPA GPB GNA GNB OUTP OUTN
vimp   SUPPLY  vdd     0                                   $ stage current alone
ibp    vbp     VSS     150u
xpref  pdrn    vbp     SUPPLY SUPPLY sg13_lv_pmos w=10u l=0.3u
xrpref pdrn    vbp     VSS  rppd w=1u l=10u b=0
ibn    SUPPLY  vbn     150u
xrnref vbn     ndrn    VSS  rppd w=1u l=4.5u b=0
xnref  ndrn    vbn     VSS  VSS  sg13_lv_nmos w=5u l=0.3u
vcm    ctfix   VSS     {vdd/2}
rcm    ct      ctfix   1
xdut   vdd VSS OUTP OUTN ct vbp vbn vbn vbn GPA GPB GNA GNB outstage
xload  OUTP    OUTN    far_end
.ends heldstate

* ------------------------------------------------------------------------------
* Supply and gate drives
* ------------------------------------------------------------------------------

vss    VSS     0       0
vsup   sup     VSS     {vdd}

* OUTP high: PA and NB fully on, PB and NA off
xhigh  sup VSS VSS sup VSS sup hp hn heldstate

* OUTN high: PB and NA fully on
xlow   sup VSS sup VSS sup VSS lp ln heldstate

.control
op
let swing_mvppd = 1000*((v(hp) - v(hn)) - (v(lp) - v(ln)))
let imbalance_mv = 1000*((v(hp) - v(hn)) + (v(lp) - v(ln)))
let it_ma       = 1000*i(v.xhigh.vimp)
let ict_ma      = 1000*i(v.xhigh.vcm)
print swing_mvppd imbalance_mv it_ma ict_ma
.endc

.end
