* ==============================================================================
* legdrv_p.spice -- three-level PMOS leg gate driver, decoded drive
* ==============================================================================

.subckt legdrv_p VDD VSS G A AB S SB VLPF VBLP

* ------------------------------------------------------------------------------
* Decode, one gate stage before every switch
* ------------------------------------------------------------------------------
* The off level is an inverter on AB rather than A itself, so that the pull-up
* and the sink switch move with the decoded levels and not ahead of them.

* Leg data, high when the leg is on
xdan data   AB   VSS  VSS sg13_lv_nmos w=4u   l=0.13u ng=2
xdap data   AB   VDD  VDD sg13_lv_pmos w=8u   l=0.13u ng=4

* Full on, A and SB
xonn1 fullon AB  VSS  VSS sg13_lv_nmos w=6u   l=0.13u ng=3
xonn2 fullon S   VSS  VSS sg13_lv_nmos w=6u   l=0.13u ng=3  $ drops the pull-down as the follower switch closes on the second bit of a run
xonp1 onp    S   VDD  VDD sg13_lv_pmos w=12u  l=0.13u ng=4
xonp2 fullon AB  onp  VDD sg13_lv_pmos w=12u  l=0.13u ng=4  $ AB arrives last on a rising bit, so it sits at the output

* Limit, A and S, active low
xlmn1 limitb S   lmn  VSS sg13_lv_nmos w=3u   l=0.13u ng=2  $ S arrives last on the second bit of a run
xlmn2 lmn    A   VSS  VSS sg13_lv_nmos w=3u   l=0.13u ng=2
xlmp1 limitb A   VDD  VDD sg13_lv_pmos w=2u   l=0.13u ng=1
xlmp2 limitb S   VDD  VDD sg13_lv_pmos w=2u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------

* Off, pull-up
xpu  G    data   VDD  VDD sg13_lv_pmos w=42u  l=0.13u ng=12  $ slower than the pull-down, so the P legs cross low and TOP stays down

* Full on, pull-down
xnd  G    fullon VSS  VSS sg13_lv_nmos w=28u  l=0.13u ng=8   $ no stronger: faster full-on edges widen the far-end crossing spread at tt

* Limit, follower and its drain switch
xpl  fd   limitb VDD  VDD sg13_lv_pmos w=21u  l=0.13u ng=6   $ replaces the 42u two-high stack, keeps the follower out of triode
xnf  fd   VLPF   G    VSS sg13_lv_nmos w=30u  l=0.13u ng=6   $ speed against the gate charge it dumps on VLPF

* Limit hold, bias sink, switched off with the leg so that it draws nothing
* through the pull-up on an off bit
xnse G    data   ns   VSS sg13_lv_nmos w=12u  l=0.13u ng=3   $ 40 mV at 300 uA
xns  ns   VBLP   VSS  VSS sg13_lv_nmos w=12u  l=0.5u  ng=6   $ 6 bias units, 300 uA (150 in the low range), sets the follower tail and the kick recovery

* VLPF decoupling
xcf  VLPF VSS  cap_cmim w=30u l=33u                          $ 1.5 pF keeps the follower's charge step near 10 mV

.ends legdrv_p
