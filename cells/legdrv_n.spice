* ==============================================================================
* legdrv_n.spice -- three-level NMOS leg gate driver, decoded drive
* ==============================================================================

.subckt legdrv_n VDD VSS G A AB S SB VLNF VBLN

* ------------------------------------------------------------------------------
* Decode, one gate stage before every switch
* ------------------------------------------------------------------------------
* The off level is an inverter on A rather than AB itself, so that the pull-down
* and the source switch move with the decoded levels and not ahead of them.

* Leg data, high when the leg is off
xdan datab  A    VSS  VSS sg13_lv_nmos w=3u   l=0.13u ng=2
xdap datab  A    VDD  VDD sg13_lv_pmos w=6u   l=0.13u ng=3  $ slow enough that a leaving N leg turns off after the arriving one turns on at ss, fast enough for the ff_cold crossing spread

* Full on, A and SB, active low
xonn1 fullonb A  onn  VSS sg13_lv_nmos w=5u   l=0.13u ng=2  $ A arrives last on a rising bit, so it sits at the output
xonn2 onn    SB  VSS  VSS sg13_lv_nmos w=5u   l=0.13u ng=2
xonp1 fullonb A  VDD  VDD sg13_lv_pmos w=8u   l=0.13u ng=4
xonp2 fullonb SB VDD  VDD sg13_lv_pmos w=8u   l=0.13u ng=4  $ drops the pull-up as the follower switch closes on the second bit of a run

* Limit, A and S
xlmn1 limit  AB  VSS  VSS sg13_lv_nmos w=2u   l=0.13u ng=1
xlmn2 limit  SB  VSS  VSS sg13_lv_nmos w=2u   l=0.13u ng=1
xlmp1 lmp    AB  VDD  VDD sg13_lv_pmos w=6u   l=0.13u ng=3
xlmp2 limit  SB  lmp  VDD sg13_lv_pmos w=6u   l=0.13u ng=3  $ SB arrives last on the second bit of a run

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------

* Off, pull-down
xnd  G    datab   VSS  VSS sg13_lv_nmos w=7u   l=0.13u ng=2   $ slow, so an N leg leaving the limit level turns off after the other turns on

* Full on, pull-up
xpu  G    fullonb VDD  VDD sg13_lv_pmos w=36u  l=0.13u ng=12  $ brings the arriving N leg on ahead of the leaving one at ss, holding the common mode down

* Limit, follower and its drain switch
xnl  fd   limit   VSS  VSS sg13_lv_nmos w=16u  l=0.13u ng=4   $ stronger than the 21u two-high stack, so the gate leaves the full-on level as fast as before
xpf  fd   VLNF    G    G   sg13_lv_pmos w=40u  l=0.13u ng=8   $ own well at its source, so VLNF stays above the servo's output floor

* Limit hold, bias source, switched off with the leg so that it draws nothing
* through the pull-down on an off bit
xpse G    datab   ps   VDD sg13_lv_pmos w=24u  l=0.13u ng=6   $ 40 mV at 300 uA
xps  ps   VBLN    VDD  VDD sg13_lv_pmos w=24u  l=0.5u  ng=6   $ 6 bias units, 300 uA (150 in the low range), sets the follower tail and the kick recovery

* VLNF decoupling
xcf  VLNF VSS  cap_cmim w=30u l=33u                          $ 1.5 pF keeps the follower's charge step near 10 mV

.ends legdrv_n
