* ==============================================================================
* costel_tx.spice -- Costel transmit driver top level
* ==============================================================================

* ------------------------------------------------------------------------------
* Core with one supply net a block group
* ------------------------------------------------------------------------------

* The supply nets are joined in costel_tx, and so are the three loop nodes that
* the loops bench breaks (the cmota output VTRIMO and its line VTRIM, the lines
* VLPF and VLNF and the replica followers' gates VLPFR and VLNFR).
.subckt costel_core VDDO VDDL VDDP VDDC VDDE VDDM VDDB VSS
+ DINP DINN CKP CKN RANGE IREF OUTP OUTN VTRIMO VTRIM VLPF VLPFR VLNF VLNFR

* Bias and range
xbias VDDB VSS IREF RANGE VTRIM VBP VBN VTRIMH VBT VBPS VBLP VBLN bias

* Clock buffer and flip-flops
xck   VDDC VSS CKP  CKN  CKOP CKON VBT ckbuf
xret  VDDC VSS DINP DINN CKOP CKON DNP DNN VBT cmldff
xdly  VDDC VSS DNP  DNN  CKOP CKON DPP DPN VBT cmldff

* Pre-driver
xpre  VDDP VSS DNP DNN DPP DPN D DB P PB VBT predrv

* Leg drivers
xlpa  VDDL VSS GPA D  DB P  PB VLPF VBLP legdrv_p
xlpb  VDDL VSS GPB DB D  PB P  VLPF VBLP legdrv_p
xlna  VDDL VSS GNA DB D  PB P  VLNF VBLN legdrv_n
xlnb  VDDL VSS GNB D  DB P  PB VLNF VBLN legdrv_n

* Output stage, common mode and limit levels
xout  VDDO VSS OUTP OUTN CT VBP VBN VTRIM VTRIMH GPA GPB GNA GNB outstage
xcm   VDDM VSS CT VTRIMO VBT cmota
xemr  VDDE VSS VBP VBN VTRIM VTRIMH VBT VBPS VBLP VBLN VLPF VLPFR VLNF VLNFR emref

* Wire loads
xwdn  DNP  VSS cparasitic c=15f
xwdm  DNN  VSS cparasitic c=15f
xwpp  DPP  VSS cparasitic c=10f
xwpn  DPN  VSS cparasitic c=10f
xwd   D    VSS cparasitic c=30f
xwdb  DB   VSS cparasitic c=30f
xwp   P    VSS cparasitic c=30f
xwpb  PB   VSS cparasitic c=30f
xwga  GPA  VSS cparasitic c=20f
xwgb  GPB  VSS cparasitic c=20f
xwna  GNA  VSS cparasitic c=20f
xwnb  GNB  VSS cparasitic c=20f
xwlp  VLPF VSS cparasitic c=30f
xwln  VLNF VSS cparasitic c=30f
xwtm  VTRIMO VSS cparasitic c=50f
xwtr  VTRIM VSS cparasitic c=20f
xwbp  VBP  VSS cparasitic c=20f
xwbn  VBN  VSS cparasitic c=20f

.ends costel_core

* ------------------------------------------------------------------------------
* Top level
* ------------------------------------------------------------------------------

.subckt costel_tx VDD VSS DINP DINN CKP CKN RANGE IREF OUTP OUTN
xcore VDD VDD VDD VDD VDD VDD VDD VSS DINP DINN CKP CKN RANGE IREF OUTP OUTN
+ vtrim vtrim vlpf vlpf vlnf vlnf costel_core
.ends costel_tx
