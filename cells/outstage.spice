* ==============================================================================
* outstage.spice -- half-VDD current-mode H-bridge with back-termination
* ==============================================================================

.subckt outstage VDD VSS OUTP OUTN CT VBP VBN VTRIM VTRIMH GPA GPB GNA GNB

* Current sources
xmp  TOP VBP   VDD VDD sg13_lv_pmos w=400u l=0.3u ng=40   $ 6 mA saturated at 0.25 V VDS, l=0.3 for matching
xmn  BOT VBN    VSS VSS sg13_lv_nmos w=100u l=0.3u ng=20  $ half of IT at VTRIM = VBN
xmnt BOT VTRIM  VSS VSS sg13_lv_nmos w=50u  l=0.3u ng=10  $ trim half in two quarters, its gm sets the fast common-mode path
xmnh BOT VTRIMH VSS VSS sg13_lv_nmos w=50u  l=0.3u ng=10  $ gate at VSS in the low range, so VTRIM keeps its value

* PMOS legs
xpa OUTP GPA TOP TOP sg13_lv_pmos w=300u l=0.13u ng=30    $ 0.8 V drive at ss_cold, well tied to TOP against body effect
xpb OUTN GPB TOP TOP sg13_lv_pmos w=300u l=0.13u ng=30

* NMOS legs
xna OUTP GNA BOT VSS sg13_lv_nmos w=200u l=0.13u ng=20    $ bulk is the substrate, sized with body effect
xnb OUTN GNB BOT VSS sg13_lv_nmos w=200u l=0.13u ng=20

* Back-termination
xrtp OUTP CT VSS rppd w=10u l=1.65u b=0                    $ 50 ohm, 0.3 mA/um at 3 mA
xrtn CT OUTN VSS rppd w=10u l=1.65u b=0

* Centre tap held at AC, so the termination also damps the package's
* common-mode resonance near 10 GHz, which the current sources cannot
xcct CT VSS cap_cmim w=50u l=50u                             $ 3.8 pF, 25 ohm common mode above 2 GHz

.ends outstage
