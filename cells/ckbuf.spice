* ==============================================================================
* ckbuf.spice -- CML clock buffer with level shift
* ==============================================================================

.subckt ckbuf VDD VSS CKP CKN CKOP CKON VBT

* Shared load
xrc  VDD  top  VSS  rppd w=6u l=1.6u b=0                    $ 80 ohm: 0.08 V level shift, so the latch tails keep their headroom at ss_cold

* Loads
xrlp top  CKOP VSS  rppd w=2u l=3u   b=0                    $ 440 ohm: 0.4 V settled swing at 0.92 mA
xrln top  CKON VSS  rppd w=2u l=3u   b=0

* Input pair
xm1  CKON CKP  tail VSS sg13_lv_nmos w=12u l=0.13u ng=6     $ steers the tail fully on 0.4 V
xm2  CKOP CKN  tail VSS sg13_lv_nmos w=12u l=0.13u ng=6

* Tail
xm3  tail VBT  VSS  VSS sg13_lv_nmos w=40u l=0.5u  ng=20    $ 20 bias units: 0.92 mA at tt, as much as the power limit leaves

* Clock wire to four latches
xwp  CKOP VSS  cparasitic c=20f
xwn  CKON VSS  cparasitic c=20f

.ends ckbuf
