* ==============================================================================
* cmllatch.spice -- CML D-latch with resistive loads
* ==============================================================================

.subckt cmllatch VDD VSS DP DN CKP CKN QP QN VBT

* Loads
xrlp VDD   QP  VSS   rppd w=1u l=3.6u b=0                   $ 1 kohm: 0.4 V swing at 0.4 mA
xrln VDD   QN  VSS   rppd w=1u l=3.6u b=0

* Track pair
xm1  QN    DP  track VSS sg13_lv_nmos w=8u  l=0.13u ng=4    $ steers fully on 0.4 V, light load on the source
xm2  QP    DN  track VSS sg13_lv_nmos w=8u  l=0.13u ng=4

* Hold pair
xm3  QN    QP  hold  VSS sg13_lv_nmos w=8u  l=0.13u ng=4    $ loop gain about 2.5 at 0.4 mA
xm4  QP    QN  hold  VSS sg13_lv_nmos w=8u  l=0.13u ng=4

* Clock pair
xm5  track CKP tail  VSS sg13_lv_nmos w=8u  l=0.13u ng=4    $ smallest that steers on a 0.32 V clock
xm6  hold  CKN tail  VSS sg13_lv_nmos w=8u  l=0.13u ng=4

* Tail
xm7  tail  VBT VSS   VSS sg13_lv_nmos w=20u l=0.5u  ng=10   $ 10 bias units: 0.4 mA at a 0.25 V drain

.ends cmllatch
