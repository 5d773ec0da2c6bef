* ==============================================================================
* legdrv_p.spice -- three-level PMOS leg gate driver
* ==============================================================================

.subckt legdrv_p VDD VSS G A AB S SB VLPF VBLP

* Off, pull-up
xpu  G    A    VDD  VDD sg13_lv_pmos w=42u  l=0.13u ng=12  $ slower than the pull-down, so the P legs cross low and TOP stays down

* Full on, pull-down stack
xnd1 G    A    nd   VSS sg13_lv_nmos w=56u  l=0.13u ng=16  $ sized for the eye at ss_hot, not the fastest edge: each switch gate loads the pre-driver
xnd2 nd   SB   VSS  VSS sg13_lv_nmos w=56u  l=0.13u ng=16

* Limit, follower and its drain switch
xpl1 pl   AB   VDD  VDD sg13_lv_pmos w=42u  l=0.13u ng=12  $ lifts the follower drain out of triode before the gate reaches the limit level
xpl2 fd   SB   pl   VDD sg13_lv_pmos w=42u  l=0.13u ng=12
xnf  fd   VLPF G    VSS sg13_lv_nmos w=30u  l=0.13u ng=6   $ speed against the gate charge it dumps on VLPF

* Limit hold, bias sink, switched off with the leg so that it draws nothing
* through the pull-up on an off bit
xnse G    A    ns   VSS sg13_lv_nmos w=12u  l=0.13u ng=3   $ 40 mV at 300 uA
xns  ns   VBLP VSS  VSS sg13_lv_nmos w=12u  l=0.5u  ng=6   $ 6 bias units, 300 uA (150 in the low range), sets the follower tail and the kick recovery

* VLPF decoupling
xcf  VLPF VSS  cap_cmim w=30u l=33u                        $ 1.5 pF keeps the follower's charge step near 10 mV

.ends legdrv_p
