* ==============================================================================
* legdrv_n.spice -- three-level NMOS leg gate driver
* ==============================================================================

.subckt legdrv_n VDD VSS G A AB S SB VLNF VBLN

* Off, pull-down
xnd  G    AB   VSS  VSS sg13_lv_nmos w=7u   l=0.13u ng=2   $ slow, so an N leg leaving the limit level turns off after the other turns on

* Full on, pull-up stack
xpu1 pu   AB   VDD  VDD sg13_lv_pmos w=70u  l=0.13u ng=20  $ sized for the eye at ss_hot, not the fastest edge: each switch gate loads the pre-driver
xpu2 G    S    pu   VDD sg13_lv_pmos w=70u  l=0.13u ng=20

* Limit, follower and its drain switch
xnl1 nl   A    VSS  VSS sg13_lv_nmos w=21u  l=0.13u ng=6   $ pulls the follower drain out of triode before the gate reaches the limit level
xnl2 fd   S    nl   VSS sg13_lv_nmos w=21u  l=0.13u ng=6
xpf  fd   VLNF G    G   sg13_lv_pmos w=40u  l=0.13u ng=8   $ own well at its source, so VLNF stays above the servo's output floor

* Limit hold, bias source, switched off with the leg so that it draws nothing
* through the pull-down on an off bit
xpse G    AB   ps   VDD sg13_lv_pmos w=24u  l=0.13u ng=6   $ 40 mV at 300 uA
xps  ps   VBLN VDD  VDD sg13_lv_pmos w=24u  l=0.5u  ng=6   $ 6 bias units, 300 uA (150 in the low range), sets the follower tail and the kick recovery

* VLNF decoupling
xcf  VLNF VSS  cap_cmim w=30u l=33u                        $ 1.5 pF keeps the follower's charge step near 10 mV

.ends legdrv_n
