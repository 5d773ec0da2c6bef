* ==============================================================================
* ckbuf.spice -- CML clock buffer with level shift
* ==============================================================================

.subckt ckbuf VDD VSS CKP CKN CKOP CKON VBT

* Shared load
xrc  VDD  top  VSS  rppd w=2u l=1.6u b=0                    $ 240 ohm: 0.2 V common-mode drop at 0.8 mA

* Loads
xrlp top  CKOP VSS  rppd w=2u l=3.6u b=0                    $ 500 ohm: 0.4 V swing at 0.8 mA
xrln top  CKON VSS  rppd w=2u l=3.6u b=0

* Input pair
xm1  CKON CKP  tail VSS sg13_lv_nmos w=12u l=0.13u ng=6     $ steers 0.8 mA fully on 0.4 V
xm2  CKOP CKN  tail VSS sg13_lv_nmos w=12u l=0.13u ng=6

* Tail
xm3  tail VBT  VSS  VSS sg13_lv_nmos w=32u l=0.5u  ng=16    $ 16 bias units: 0.8 mA

* Clock wire to four latches
xwp  CKOP VSS  cparasitic c=20f
xwn  CKON VSS  cparasitic c=20f

.ends ckbuf
