* ==============================================================================
* cmldff.spice -- CML master-slave flip-flop, rising edge
* ==============================================================================

.subckt cmldff VDD VSS DP DN CKP CKN QP QN VBT

* Master, transparent while CKN > CKP
xmaster VDD VSS DP  DN  CKN CKP mqp mqn VBT cmllatch

* Slave, transparent while CKP > CKN
xslave  VDD VSS mqp mqn CKP CKN QP  QN  VBT cmllatch

* Master to slave wire
xwp mqp VSS cparasitic c=3f
xwn mqn VSS cparasitic c=3f

.ends cmldff
