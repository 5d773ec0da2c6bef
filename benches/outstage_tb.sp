Output stage alone in both held transition states, ideal bias, 100 ohm load
* ==============================================================================
* outstage_tb.sp -- output stage swing into 100 ohm
* ==============================================================================

.include include/far_end.spice

* ------------------------------------------------------------------------------
* One held state with its own bias
* ------------------------------------------------------------------------------
* MP's current is held at IT = 6 mA by a servo on VBP, and CT at VDD/2 by a
* servo on VTRIM (VTRIMH follows it, as in the high range). Both servos are
* ideal, so the swing is the stage's steering of IT into its termination and
* the load. VBN comes from one MN finger carrying IT/40.

.subckt heldstate SUPPLY VSS GPA GPB GNA GNB OUTP OUTN
vimp   SUPPLY  vdd     0
hit    sense   VSS     vimp  1e4                             $ 10 mV/uA
bvbp   vbp     VSS     v = v(vdd) - 0.65 + v(sense) - 60
ibn    vdd     vbn     150u
xbn    vbn     vbn     VSS  VSS sg13_lv_nmos w=5u l=0.3u
bvtrim vtrim   VSS     v = v(vbn) + 200*(v(ct) - v(vdd)/2)
xdut   vdd VSS OUTP OUTN ct vbp vbn vtrim vtrim GPA GPB GNA GNB outstage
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
print swing_mvppd imbalance_mv it_ma
.endc

.end
