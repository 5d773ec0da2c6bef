* ==============================================================================
* cmllatch.spice -- CML D-latch with resistive loads
* ==============================================================================

.subckt cmllatch VDD VSS DP DN CKP CKN QP QN VBT

* Loads
xrlp VDD QP VSS rppd w=1u l=3.6u b=0                 $ 1 kohm: 0.4 V swing at 0.4 mA
xrln VDD QN VSS rppd w=1u l=3.6u b=0

* Track pair
xm1  QN  DP  track VSS sg13_lv_nmos w=16u l=0.13u ng=8   $ full steer from 0.4 V at low VGS
xm2  QP  DN  track VSS sg13_lv_nmos w=16u l=0.13u ng=8

* Hold pair
xm3  QN  QP  hold  VSS sg13_lv_nmos w=12u l=0.13u ng=6   $ loop gain about 2, light load on Q
xm4  QP  QN  hold  VSS sg13_lv_nmos w=12u l=0.13u ng=6

* Clock pair
xm5  track CKP tail VSS sg13_lv_nmos w=16u l=0.13u ng=8  $ low VGS keeps the tail out of triode
xm6  hold  CKN tail VSS sg13_lv_nmos w=16u l=0.13u ng=8

* Tail
xm7  tail VBT VSS VSS sg13_lv_nmos w=16u l=0.5u ng=8     $ 8 bias units: 0.4 mA

.ends cmllatch
