* ==============================================================================
* predrv.spice -- CML-to-CMOS pre-driver for data and previous bit
* ==============================================================================

* ------------------------------------------------------------------------------
* fT doubler
* ------------------------------------------------------------------------------

.subckt predrv_doubler VDD VSS INP INN OUTP OUTN VREF VBT

* Loads
xrlp VDD  OUTP VSS  rppd w=1u l=4.7u b=0                    $ 1.3 kohm: gain near one
xrln VDD  OUTN VSS  rppd w=1u l=4.7u b=0

* Half pair A, signal on INP
xm1  OUTN INP  sa   VSS sg13_lv_nmos w=4u l=0.13u ng=2      $ short: a longer gate cuts the gain and narrows isolated bits
xm2  OUTP VREF sa   VSS sg13_lv_nmos w=4u l=0.13u ng=2
xm3  sa   VBT  VSS  VSS sg13_lv_nmos w=8u l=0.5u  ng=4      $ 4 bias units: 0.2 mA

* Half pair B, signal on INN
xm4  OUTP INN  sb   VSS sg13_lv_nmos w=4u l=0.13u ng=2
xm5  OUTN VREF sb   VSS sg13_lv_nmos w=4u l=0.13u ng=2
xm6  sb   VBT  VSS  VSS sg13_lv_nmos w=8u l=0.5u  ng=4

* Wire loads
xwop OUTP VSS  cparasitic c=5f
xwon OUTN VSS  cparasitic c=5f

.ends predrv_doubler

* ------------------------------------------------------------------------------
* Reference at the flip-flop output common mode
* ------------------------------------------------------------------------------

.subckt predrv_reference VDD VSS VREF VBT

* Four latch loads in series on one bias unit drop as one latch load on four
* units, close to half the latch tail, and follow rppd and VBT. An error in
* this level reaches the doubler outputs as common mode only.
xrr1 VDD  r1   VSS  rppd w=1u l=3.6u b=0                    $ the latch load
xrr2 r1   r2   VSS  rppd w=1u l=3.6u b=0
xrr3 r2   r3   VSS  rppd w=1u l=3.6u b=0
xrr4 r3   VREF VSS  rppd w=1u l=3.6u b=0
xmr  VREF VBT  VSS  VSS sg13_lv_nmos w=2u l=0.5u ng=1       $ one bias unit
xcr  VREF VSS  cap_cmim w=10u l=10u                         $ 150 fF against kick-back

.ends predrv_reference

* ------------------------------------------------------------------------------
* One chain: fT doubler, gain stage, two converters, rail buffers
* ------------------------------------------------------------------------------

.subckt predrv_chain VDD VSS INP INN OUT OUTB VREF VBT

* fT doubler
xdbl VDD  VSS  INP  INN  dp   dn   VREF VBT predrv_doubler

* Gain stage
xrlp VDD  op   VSS  rppd w=1u l=4.7u b=0                    $ 1.3 kohm: 0.5 V swing, gain near two on a weak isolated bit
xrln VDD  on   VSS  rppd w=1u l=4.7u b=0
xm1  on   dp   sg   VSS sg13_lv_nmos w=8u l=0.13u ng=4      $ twice the old pair: gain on the doubler's smaller swing
xm2  op   dn   sg   VSS sg13_lv_nmos w=8u l=0.13u ng=4
xm3  sg   VBT  VSS  VSS sg13_lv_nmos w=16u l=0.5u ng=8      $ 8 bias units: 0.4 mA, less costs jitter at ss_hot

* Converter for OUT, ya high when INP > INN
xm7  xa   op   ca   VSS sg13_lv_nmos w=4u   l=0.13u ng=2    $ full input swing, small Miller load on op and on
xm8  ya   on   ca   VSS sg13_lv_nmos w=4u   l=0.13u ng=2
xm9  xa   xa   VDD  VDD sg13_lv_pmos w=4u   l=0.13u ng=2    $ mirror
xm10 ya   xa   VDD  VDD sg13_lv_pmos w=4u   l=0.13u ng=2
xm11 ca   VBT  VSS  VSS sg13_lv_nmos w=12u  l=0.5u  ng=6    $ 6 bias units: 0.3 mA
xm12 xa   VBT  VSS  VSS sg13_lv_nmos w=1u   l=0.5u  ng=1    $ half unit keeps the mirror on
xm13 ya   VBT  VSS  VSS sg13_lv_nmos w=1u   l=0.5u  ng=1    $ balances the bleed

* Converter for OUTB, yb high when INN > INP
xm14 xb   on   cb   VSS sg13_lv_nmos w=4u   l=0.13u ng=2
xm15 yb   op   cb   VSS sg13_lv_nmos w=4u   l=0.13u ng=2
xm16 xb   xb   VDD  VDD sg13_lv_pmos w=4u   l=0.13u ng=2
xm17 yb   xb   VDD  VDD sg13_lv_pmos w=4u   l=0.13u ng=2
xm18 cb   VBT  VSS  VSS sg13_lv_nmos w=12u  l=0.5u  ng=6
xm19 xb   VBT  VSS  VSS sg13_lv_nmos w=1u   l=0.5u  ng=1
xm20 yb   VBT  VSS  VSS sg13_lv_nmos w=1u   l=0.5u  ng=1

* Buffer for OUT
xi1n a1   ya   VSS  VSS sg13_lv_nmos w=3u   l=0.13u ng=1    $ NMOS as wide as the PMOS: low threshold, centred on the slow mirror edge
xi1p a1   ya   VDD  VDD sg13_lv_pmos w=3u   l=0.13u ng=2
xi2n a2   a1   VSS  VSS sg13_lv_nmos w=3u   l=0.13u ng=1
xi2p a2   a1   VDD  VDD sg13_lv_pmos w=6u   l=0.13u ng=2
xi3n a3   a2   VSS  VSS sg13_lv_nmos w=3u   l=0.13u ng=2
xi3p a3   a2   VDD  VDD sg13_lv_pmos w=7u   l=0.13u ng=4
xi4n OUT  a3   VSS  VSS sg13_lv_nmos w=8u   l=0.13u ng=4    $ sized with the leg-driver decode gates it drives (about 0.15 pF of gate and wire)
xi4p OUT  a3   VDD  VDD sg13_lv_pmos w=16u  l=0.13u ng=8

* Buffer for OUTB
xj1n b1   yb   VSS  VSS sg13_lv_nmos w=3u   l=0.13u ng=1
xj1p b1   yb   VDD  VDD sg13_lv_pmos w=3u   l=0.13u ng=2
xj2n b2   b1   VSS  VSS sg13_lv_nmos w=3u   l=0.13u ng=1
xj2p b2   b1   VDD  VDD sg13_lv_pmos w=6u   l=0.13u ng=2
xj3n b3   b2   VSS  VSS sg13_lv_nmos w=3u   l=0.13u ng=2
xj3p b3   b2   VDD  VDD sg13_lv_pmos w=7u   l=0.13u ng=4
xj4n OUTB b3   VSS  VSS sg13_lv_nmos w=8u   l=0.13u ng=4
xj4p OUTB b3   VDD  VDD sg13_lv_pmos w=16u  l=0.13u ng=8

* Skew correction between the two buffers
xk1n b2   a2   VSS  VSS sg13_lv_nmos w=1u   l=0.13u ng=1    $ cross-coupled, a third of the driving inverter
xk1p b2   a2   VDD  VDD sg13_lv_pmos w=2u   l=0.13u ng=1
xk2n a2   b2   VSS  VSS sg13_lv_nmos w=1u   l=0.13u ng=1
xk2p a2   b2   VDD  VDD sg13_lv_pmos w=2u   l=0.13u ng=1
xk3n b3   a3   VSS  VSS sg13_lv_nmos w=1u   l=0.13u ng=1
xk3p b3   a3   VDD  VDD sg13_lv_pmos w=2u   l=0.13u ng=1
xk4n a3   b3   VSS  VSS sg13_lv_nmos w=1u   l=0.13u ng=1
xk4p a3   b3   VDD  VDD sg13_lv_pmos w=2u   l=0.13u ng=1

* Wire loads
xwop op   VSS  cparasitic c=5f
xwon on   VSS  cparasitic c=5f

.ends predrv_chain

* ------------------------------------------------------------------------------
* Pre-driver
* ------------------------------------------------------------------------------

.subckt predrv VDD VSS DNP DNN DPP DPN D DB P PB VBT

* Doubler reference, shared by both chains
xref  VDD VSS vref VBT predrv_reference

* Current and previous bit
xdata VDD VSS DNP DNN D DB vref VBT predrv_chain
xprev VDD VSS DPP DPN P PB vref VBT predrv_chain

.ends predrv
