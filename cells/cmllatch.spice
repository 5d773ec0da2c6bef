* ==============================================================================
* cmllatch.spice -- CML D-latch with resistive loads
* ==============================================================================

.subckt cmllatch VDD VSS DP DN CKP CKN QP QN VBT

* Loads
xrlp VDD   QP  VSS   rppd w=1u l=3.6u b=0                   $ 1 kohm: 0.4 V swing at 0.4 mA
xrln VDD   QN  VSS   rppd w=1u l=3.6u b=0

* Track pair
xm1  QN    DP  track VSS sg13_lv_nmos w=4u  l=0.13u ng=2    $ half the gate load of 8u on the driving latch
xm2  QP    DN  track VSS sg13_lv_nmos w=4u  l=0.13u ng=2

* Hold pair
xm3  QN    QP  hold  VSS sg13_lv_nmos w=6u  l=0.13u ng=3    $ wider than the track pair, so a partial bit regenerates in hold
xm4  QP    QN  hold  VSS sg13_lv_nmos w=6u  l=0.13u ng=3

* Clock pair
xm5  track CKP tail  VSS sg13_lv_nmos w=8u  l=0.13u ng=4    $ low Vgs keeps the tail out of deep triode at ss_cold
xm6  hold  CKN tail  VSS sg13_lv_nmos w=8u  l=0.13u ng=4

* Tail
xm7  tail  VBT VSS   VSS sg13_lv_nmos w=20u l=0.5u  ng=10   $ 10 bias units: 0.44 mA at tt, 0.37 mA at a 0.13 V drain at ss_cold

.ends cmllatch
