* ==============================================================================
* emref.spice -- limit-level servos on 1/10 replicas of the output stage
* ==============================================================================

.subckt emref VDD VSS VBP VBN VTRIM VTRIMH VBT VBPS VBLP VBLN VLPF VLPFR VLNF VLNFR

* VLPFR and VLNFR are the replica followers' gates.  They are joined to VLPF
* and VLNF at the top level and kept apart here so that the loops bench can
* break each servo loop with the whole line load left on the OTA output.

* ------------------------------------------------------------------------------
* PMOS half: saturated copy and 3:5 target
* ------------------------------------------------------------------------------

* The copy (MP/20) and the replica (MP/10) return through 6 and 5 resistor
* units to one diode, so the servo balances at a replica current of 3/5 of
* MP/10 and the diode's own voltage cancels.  3/5 and not 2/3, because the
* charge that TOP and BOT move at the end of a run boosts the transition above
* the copy's current, and the servo offset adds about 0.02 to the ratio
xmps  TOPS  VBP   VDD  VDD  sg13_lv_pmos w=20u l=0.3u ng=2    $ MP/20, same finger
xlps  XPS   VSS   TOPS TOPS sg13_lv_pmos w=15u l=0.13u ng=3   $ leg/20 fully on, as on a transition
xrps1 XPS   rps1  VSS  rppd w=6u l=2.9u b=0                   $ 6 units of 139 ohm at half the current
xrps2 rps1  rps2  VSS  rppd w=6u l=2.9u b=0
xrps3 rps2  rps3  VSS  rppd w=6u l=2.9u b=0
xrps4 rps3  rps4  VSS  rppd w=6u l=2.9u b=0
xrps5 rps4  rps5  VSS  rppd w=6u l=2.9u b=0
xrps6 rps5  VBR   VSS  rppd w=6u l=2.9u b=0
xnb   VBR   VBR   VSS  VSS  sg13_lv_nmos w=48u l=0.5u ng=6    $ return diode for 1 mA, about 0.45 V

* ------------------------------------------------------------------------------
* PMOS half: replica in the steady state
* ------------------------------------------------------------------------------

xmpr  TOPR  VBP   VDD  VDD  sg13_lv_pmos w=40u l=0.3u ng=4    $ MP/10
xlpr  ORH   GPR   TOPR TOPR sg13_lv_pmos w=30u l=0.13u ng=3   $ leg/10 held at the limit level

* Half-size copy of the leg driver's limit path, at the same current density
xfps  fpb   VSS   VDD  VDD  sg13_lv_pmos w=10.5u l=0.13u ng=3 $ limit switch copy, always on
xfpn  fpb   VLPFR GPR  VSS  sg13_lv_nmos w=15u l=0.13u ng=3   $ follower copy
xfpe  GPR   VDD   fpk  VSS  sg13_lv_nmos w=6u  l=0.13u ng=2   $ sink switch copy, always on
xfpk  fpk   VBLP  VSS  VSS  sg13_lv_nmos w=6u  l=0.5u  ng=3   $ sink copy, 150 uA

xrpr1 ORH   rpr1  VSS  rppd w=6u l=2.9u b=0                   $ 5 units: ORH near the steady output high level
xrpr2 rpr1  rpr2  VSS  rppd w=6u l=2.9u b=0
xrpr3 rpr2  rpr3  VSS  rppd w=6u l=2.9u b=0
xrpr4 rpr3  rpr4  VSS  rppd w=6u l=2.9u b=0
xrpr5 rpr4  VBR   VSS  rppd w=6u l=2.9u b=0

* ------------------------------------------------------------------------------
* PMOS half: servo on VLPF
* ------------------------------------------------------------------------------

* ORH above XPS means too much replica current, so VLPF rises and lifts TOPR
xsp1  spm   ORH   spt  VSS  sg13_lv_nmos w=20u l=2u ng=2   $ wide pair near weak inversion for gain
xsp2  VLPF  XPS   spt  VSS  sg13_lv_nmos w=20u l=2u ng=2
xsp3  spm   spm   VDD  VDD  sg13_lv_pmos w=80u l=2u ng=4
xsp4  VLPF  spm   VDD  VDD  sg13_lv_pmos w=80u l=2u ng=4
xsp5  spt   VBT   VSS  VSS  sg13_lv_nmos w=2u  l=1u             $ about 20 uA tail
xcvp  VLPF  VSS   cap_cmim w=50u l=50u                        $ 3.8 pF, dominant pole

* ------------------------------------------------------------------------------
* NMOS half: saturated copy and 8:13 target
* ------------------------------------------------------------------------------

* 8:13 and not the PMOS half's 3:5, because the N copy carries 5% less than a
* tenth of the stage (MNT/10 on narrow fingers) and the N servo's offset
* differs.  At 3:5 the N half held a steady-to-transition ratio 0.04 below the
* P half, and the held states needed VTRIM 11 to 21 mV apart.
xmns  BOTS  VBN    VSS  VSS sg13_lv_nmos w=10u  l=0.3u ng=2   $ MN/10, kept at 1/10 because narrower fingers carry 10 to 16% less
xmnts BOTS  VTRIM  VSS  VSS sg13_lv_nmos w=5u   l=0.3u ng=1   $ MNT/10, a stage finger in the MN row
xmnhs BOTS  VTRIMH VSS  VSS sg13_lv_nmos w=5u   l=0.3u ng=2   $ MNH/10 on the trim row's 2.5 um fingers
xlns  XNS   VDD    BOTS VSS sg13_lv_nmos w=20u  l=0.13u ng=2  $ leg/10 fully on
xrns1 VTR   rns1   VSS  rppd w=16u l=2.9u b=0                 $ 8 units of 52 ohm
xrns2 rns1  rns2   VSS  rppd w=16u l=2.9u b=0
xrns3 rns2  rns3   VSS  rppd w=16u l=2.9u b=0
xrns4 rns3  rns4   VSS  rppd w=16u l=2.9u b=0
xrns5 rns4  rns5   VSS  rppd w=16u l=2.9u b=0
xrns6 rns5  rns6   VSS  rppd w=16u l=2.9u b=0
xrns7 rns6  rns7   VSS  rppd w=16u l=2.9u b=0
xrns8 rns7  XNS    VSS  rppd w=16u l=2.9u b=0
xpb   VTR   VTR    VDD  VDD sg13_lv_pmos w=160u l=0.3u ng=16  $ return diode for 1 mA, about 0.45 V below VDD

* ------------------------------------------------------------------------------
* NMOS half: replica in the steady state
* ------------------------------------------------------------------------------

xmnr  BOTR  VBN    VSS  VSS sg13_lv_nmos w=10u  l=0.3u ng=2   $ MN/10
xmntr BOTR  VTRIM  VSS  VSS sg13_lv_nmos w=5u   l=0.3u ng=1
xmnhr BOTR  VTRIMH VSS  VSS sg13_lv_nmos w=5u   l=0.3u ng=2
xlnr  ORL   GNR    BOTR VSS sg13_lv_nmos w=20u  l=0.13u ng=2  $ leg/10 held at the limit level

xfns  fnb   VDD   VSS  VSS  sg13_lv_nmos w=8u  l=0.13u ng=2   $ limit switch copy, always on
xfnp  fnb   VLNFR GNR  GNR  sg13_lv_pmos w=20u l=0.13u ng=4   $ follower copy
xfne  GNR   VSS   fnk  VDD  sg13_lv_pmos w=12u l=0.13u ng=3  $ source switch copy, always on
xfnk  fnk   VBLN  VDD  VDD  sg13_lv_pmos w=12u l=0.5u  ng=3   $ source copy, 150 uA

xrnr1  VTR    rnr1   VSS  rppd w=16u l=2.9u b=0               $ 13 units: ORL near the steady output low level
xrnr2  rnr1   rnr2   VSS  rppd w=16u l=2.9u b=0
xrnr3  rnr2   rnr3   VSS  rppd w=16u l=2.9u b=0
xrnr4  rnr3   rnr4   VSS  rppd w=16u l=2.9u b=0
xrnr5  rnr4   rnr5   VSS  rppd w=16u l=2.9u b=0
xrnr6  rnr5   rnr6   VSS  rppd w=16u l=2.9u b=0
xrnr7  rnr6   rnr7   VSS  rppd w=16u l=2.9u b=0
xrnr8  rnr7   rnr8   VSS  rppd w=16u l=2.9u b=0
xrnr9  rnr8   rnr9   VSS  rppd w=16u l=2.9u b=0
xrnr10 rnr9   rnr10  VSS  rppd w=16u l=2.9u b=0
xrnr11 rnr10  rnr11  VSS  rppd w=16u l=2.9u b=0
xrnr12 rnr11  rnr12  VSS  rppd w=16u l=2.9u b=0
xrnr13 rnr12  ORL    VSS  rppd w=16u l=2.9u b=0

* ------------------------------------------------------------------------------
* NMOS half: servo on VLNF
* ------------------------------------------------------------------------------

* ORL below XNS means too much replica current, so VLNF falls and lowers BOTR
xsn1  snm   ORL   snt  VDD  sg13_lv_pmos w=40u l=2u ng=4   $ PMOS pair for the low output range
xsn2  VLNF  XNS   snt  VDD  sg13_lv_pmos w=40u l=2u ng=4
xsn3  snm   snm   VSS  VSS  sg13_lv_nmos w=40u l=2u ng=2
xsn4  VLNF  snm   VSS  VSS  sg13_lv_nmos w=40u l=2u ng=2
xsn5  snt   VBPS  VDD  VDD  sg13_lv_pmos w=4u  l=0.5u           $ 50 uA tail: VLNF settles last at power-up
xcvn  VLNF  VSS   cap_cmim w=50u l=50u

.ends emref
