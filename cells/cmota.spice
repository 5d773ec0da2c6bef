* ==============================================================================
* cmota.spice -- output common-mode OTA with VDD/2 reference
* ==============================================================================

.subckt cmota VDD VSS CT VTRIM VBT

* Half-supply reference, each 40 kohm half in two interleaved units
xrd1a VDD   vrefh VSS rppd w=0.5u l=38.5u b=0               $ 15 uA
xrd1b vrefh vref  VSS rppd w=0.5u l=38.5u b=0
xrd2a vref  vrefl VSS rppd w=0.5u l=38.5u b=0
xrd2b vrefl VSS   VSS rppd w=0.5u l=38.5u b=0
xcr1  vref VSS   cap_cmim w=26u l=26u                       $ 1 pF to each rail, so vref follows VDD/2
xcr2  VDD  vref  cap_cmim w=26u l=26u

* Input pair, degenerated
xm1   dmir  CT    s1 VSS sg13_lv_nmos w=10u l=2u ng=2       $ long for a low Vth, tail headroom at ss_cold
xm2   VTRIM vref  s2 VSS sg13_lv_nmos w=10u l=2u ng=2
xrdga s1    smid  VSS rppd w=0.5u l=38.5u b=0               $ 40 kohm in two units between the sources sets the low Gm
xrdgb smid  s2    VSS rppd w=0.5u l=38.5u b=0

* Mirror load
xm3   dmir  dmir  VDD VDD sg13_lv_pmos w=16u l=4u ng=2      $ long for output resistance: the gain sets the held offset at ff
xm4   VTRIM dmir  VDD VDD sg13_lv_pmos w=16u l=4u ng=2

* Tails, five VBT units stacked, about 9 uA each
* Two tails leave no DC drop on the degeneration resistor.  The tail current
* sets the slew rate onto the compensation capacitor at power-up.
xt1a  s1  VBT t1a VSS sg13_lv_nmos w=2u l=0.5u
xt1b  t1a VBT t1b VSS sg13_lv_nmos w=2u l=0.5u
xt1c  t1b VBT t1c VSS sg13_lv_nmos w=2u l=0.5u
xt1d  t1c VBT t1d VSS sg13_lv_nmos w=2u l=0.5u
xt1e  t1d VBT VSS VSS sg13_lv_nmos w=2u l=0.5u

xt2a  s2  VBT t2a VSS sg13_lv_nmos w=2u l=0.5u
xt2b  t2a VBT t2b VSS sg13_lv_nmos w=2u l=0.5u
xt2c  t2b VBT t2c VSS sg13_lv_nmos w=2u l=0.5u
xt2d  t2c VBT t2d VSS sg13_lv_nmos w=2u l=0.5u
xt2e  t2d VBT VSS VSS sg13_lv_nmos w=2u l=0.5u

* Dominant pole, and a zero near crossover
xrz   VTRIM vcc   VSS rppd w=0.5u l=9.6u b=0                $ 5 kohm: zero at 8 MHz, phase back from the output common-mode pole
xcc   vcc   VSS   cap_cmim w=45u l=45u                      $ 3 pF: integrator crossover under 7 MHz, low range with the channel

* Fast path from CT straight onto VTRIM
* The loop integrates over tens of nanoseconds, while a change of data
* pattern moves the common mode within a few. A step at CT therefore reaches
* the trim half at once, divided against xcc, and the OTA keeps the DC.
xcffa VTRIM CT    cap_cmim w=57u l=56u                      $ 9.6 pF in two plates, three quarters of a CT step onto VTRIM
xcffb VTRIM CT    cap_cmim w=57u l=56u                      $ bottom plates on CT, each under the largest MIM device

.ends cmota
