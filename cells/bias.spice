* ==============================================================================
* bias.spice -- reference mirrors, range scaling and source biases
* ==============================================================================

.subckt bias VDD VSS IREF RANGE VTRIM VBP VBN VTRIMH VBT VBPS VBLP VBLN

* ------------------------------------------------------------------------------
* Range logic
* ------------------------------------------------------------------------------

xirb   rangeb RANGE  VSS VSS sg13_lv_nmos w=0.5u l=0.13u    $ only pin load on RANGE
xirbp  rangeb RANGE  VDD VDD sg13_lv_pmos w=1u   l=0.13u
xirh   rangeh rangeb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xirhp  rangeh rangeb VDD VDD sg13_lv_pmos w=1u   l=0.13u

* ------------------------------------------------------------------------------
* Reference diode, NMOS unit 4u/2u at 25 uA
* ------------------------------------------------------------------------------

xmr1   IREF IREF VSS VSS sg13_lv_nmos w=4u l=2u             $ four units take 100 uA
xmr2   IREF IREF VSS VSS sg13_lv_nmos w=4u l=2u
xmr3   IREF IREF VSS VSS sg13_lv_nmos w=4u l=2u
xmr4   IREF IREF VSS VSS sg13_lv_nmos w=4u l=2u
xwref  IREF VSS  cparasitic c=30f

* Switched NMOS gate, IREF in the high range and VSS in the low range
xtgn   IREF rangeh gnsw VSS sg13_lv_nmos w=1u l=0.13u
xtgnp  IREF rangeb gnsw VDD sg13_lv_pmos w=1u l=0.13u
xpdn   gnsw rangeb VSS  VSS sg13_lv_nmos w=1u l=0.13u

* ------------------------------------------------------------------------------
* PMOS reference, unit 8u/2u at 25 uA
* ------------------------------------------------------------------------------

xfp    pmir IREF VSS VSS sg13_lv_nmos w=4u l=2u             $ one unit feeds the PMOS diode
xpd    pmir pmir VDD VDD sg13_lv_pmos w=8u l=2u

* Switched PMOS gate, pmir in the high range and VDD in the low range
xtgp   pmir rangeh gpsw VSS sg13_lv_nmos w=1u l=0.13u
xtgpp  pmir rangeb gpsw VDD sg13_lv_pmos w=1u l=0.13u
xpup   gpsw rangeh VDD  VDD sg13_lv_pmos w=1u l=0.13u

* ------------------------------------------------------------------------------
* VBP, scaled copy of xmp
* ------------------------------------------------------------------------------

* Range legs are switched at the gate, because a series switch would take
* headroom from the sinks when VBP is near 0.37 V at ss.

xsp1   VBP  IREF VSS VSS sg13_lv_nmos w=4u l=2u             $ three fixed units, 75 uA
xsp2   VBP  IREF VSS VSS sg13_lv_nmos w=4u l=2u
xsp3   VBP  IREF VSS VSS sg13_lv_nmos w=4u l=2u
xsp4   VBP  gnsw VSS VSS sg13_lv_nmos w=4u l=2u             $ three switched units, high range only
xsp5   VBP  gnsw VSS VSS sg13_lv_nmos w=4u l=2u
xsp6   VBP  gnsw VSS VSS sg13_lv_nmos w=4u l=2u

xpref  pdrn VBP  VDD VDD sg13_lv_pmos w=10u l=0.3u          $ one xmp finger, 1/40 of IT
xrpref pdrn VBP  VSS rppd w=1u l=10u b=0                    $ 2.6 kohm: drops the copy's VDS to that of xmp

xcbp1  VBP  VDD  cap_cmim w=45u l=45u                       $ 12 pF in four plates against TOP kick-back
xcbp2  VBP  VDD  cap_cmim w=45u l=45u
xcbp3  VBP  VDD  cap_cmim w=45u l=45u
xcbp4  VBP  VDD  cap_cmim w=45u l=45u

* ------------------------------------------------------------------------------
* VBN, scaled copy of xmn and the trim halves
* ------------------------------------------------------------------------------

xsn1   VBN  pmir VDD VDD sg13_lv_pmos w=8u l=2u             $ three fixed units, 75 uA
xsn2   VBN  pmir VDD VDD sg13_lv_pmos w=8u l=2u
xsn3   VBN  pmir VDD VDD sg13_lv_pmos w=8u l=2u
xsn4   VBN  gpsw VDD VDD sg13_lv_pmos w=8u l=2u             $ three switched units, high range only
xsn5   VBN  gpsw VDD VDD sg13_lv_pmos w=8u l=2u
xsn6   VBN  gpsw VDD VDD sg13_lv_pmos w=8u l=2u

xrnref VBN  ndrn VSS rppd w=1u l=4.5u b=0                   $ 1.2 kohm: drops the copy's VDS to that of xmn
xnref  ndrn VBN  VSS VSS sg13_lv_nmos w=5u l=0.3u           $ one xmn finger, 1/40 of IT

xcbn1  VBN  VSS  cap_cmim w=45u l=45u                       $ 12 pF in four plates against BOT kick-back
xcbn2  VBN  VSS  cap_cmim w=45u l=45u
xcbn3  VBN  VSS  cap_cmim w=45u l=45u
xcbn4  VBN  VSS  cap_cmim w=45u l=45u

* ------------------------------------------------------------------------------
* VTRIMH, trim half switch
* ------------------------------------------------------------------------------

xtgt   VTRIM rangeh VTRIMH VSS sg13_lv_nmos w=2u l=0.13u    $ DC path only, about 1 kohm
xtgtp  VTRIM rangeb VTRIMH VDD sg13_lv_pmos w=2u l=0.13u
xpdt   VTRIMH rangeb VSS   VSS sg13_lv_nmos w=1u l=0.13u

* ------------------------------------------------------------------------------
* VBT, CML tail unit 2u/0.5 at 50 uA
* ------------------------------------------------------------------------------

xst1   VBT  pmir VDD VDD sg13_lv_pmos w=8u l=2u
xst2   VBT  pmir VDD VDD sg13_lv_pmos w=8u l=2u
xbt    VBT  VBT  VSS VSS sg13_lv_nmos w=2u l=0.5u
xcbt   VBT  VSS  cap_cmim w=36u l=36u                       $ 2 pF against kick-back from the CML tails
xwbt   VBT  VSS  cparasitic c=50f

* ------------------------------------------------------------------------------
* VBPS, PMOS unit 4u/0.5 at 50 uA
* ------------------------------------------------------------------------------

xss1   VBPS IREF VSS VSS sg13_lv_nmos w=4u l=2u
xss2   VBPS IREF VSS VSS sg13_lv_nmos w=4u l=2u
xbps   VBPS VBPS VDD VDD sg13_lv_pmos w=4u l=0.5u
xcbps  VBPS VDD  cap_cmim w=36u l=36u                       $ 2 pF against kick-back from the leg drivers
xwbps  VBPS VSS  cparasitic c=50f

* ------------------------------------------------------------------------------
* VBLP and VBLN, limit follower biases, halved in the low range
* ------------------------------------------------------------------------------

* The low range needs the limit level about 40 mV nearer the rail, beyond
* the follower's reach at its full current, so its bias halves with IT.
xlp1   VBLP pmir VDD VDD sg13_lv_pmos w=8u l=2u             $ fixed unit, 25 uA
xlp2   VBLP gpsw VDD VDD sg13_lv_pmos w=8u l=2u             $ switched unit, high range only
xblp   VBLP VBLP VSS VSS sg13_lv_nmos w=2u l=0.5u           $ VBT unit, 50 uA (25 uA in the low range)
xcblp  VBLP VSS  cap_cmim w=36u l=36u                       $ 2 pF against kick-back from the followers' sinks

xln1   VBLN IREF VSS VSS sg13_lv_nmos w=4u l=2u             $ fixed unit, 25 uA
xln2   VBLN gnsw VSS VSS sg13_lv_nmos w=4u l=2u             $ switched unit, high range only
xbln   VBLN VBLN VDD VDD sg13_lv_pmos w=4u l=0.5u           $ VBPS unit
xcbln  VBLN VDD  cap_cmim w=36u l=36u

.ends bias
