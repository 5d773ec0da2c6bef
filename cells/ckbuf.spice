* ==============================================================================
* ckbuf.spice -- CML clock buffer with level shift
* ==============================================================================

.subckt ckbuf VDD VSS CKP CKN CKOP CKON VBT

* Shared load
xrc  VDD  top  VSS  rppd w=6u l=1.6u b=0                    $ 80 ohm: 0.1 V level shift, the latch tails keep 0.13 V at ss_cold

* Loads
xrlp top  CKOP VSS  rppd w=2u l=2.4u b=0                    $ 350 ohm: 0.4 V settled swing, a third faster than 500 ohm
xrln top  CKON VSS  rppd w=2u l=2.4u b=0

* Input pair
xm1  CKON CKP  tail VSS sg13_lv_nmos w=12u l=0.13u ng=6     $ steers 1.2 mA fully on 0.4 V
xm2  CKOP CKN  tail VSS sg13_lv_nmos w=12u l=0.13u ng=6

* Tail
xm3  tail VBT  VSS  VSS sg13_lv_nmos w=48u l=0.5u  ng=24    $ 24 bias units: 1.1 mA at tt

* Clock wire to four latches
xwp  CKOP VSS  cparasitic c=20f
xwn  CKON VSS  cparasitic c=20f

.ends ckbuf
