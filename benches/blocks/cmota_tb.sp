Common-mode OTA alone in a unity-gain loop, offset at its VDD/2 reference
* ==============================================================================
* cmota_tb.sp -- common-mode OTA offset in a unity-gain loop
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

vss    VSS    0     0
vdd    vdd    VSS   pwl(0 0 10n {vdd})

* VBT from one bias unit at the bias block's 50 uA
ibt    vdd    vbt   pwl(0 0 10n 50u)
xbt    vbt  vbt  VSS  VSS sg13_lv_nmos w=2u l=0.5u

* ------------------------------------------------------------------------------
* OTA in a unity-gain loop, loaded with the trim gates of the output stage
* ------------------------------------------------------------------------------
* CT is the non-inverting input, and the output stage supplies the inversion.
* Here VTRIM pulls CT down against a resistor from the supply, so CT settles
* at the reference plus the OTA's offset.

xdut   vdd VSS ct vtrim vbt cmota
xfbr   vdd    ct    VSS rppd w=0.5u l=38.5u b=0             $ 20 kohm, 30 uA at VDD/2
xfbn   ct   vtrim  VSS  VSS sg13_lv_nmos w=2u l=0.5u

vbot   bot    VSS   0.4                                     $ BOT on a transition
xmnt   bot  vtrim  VSS  VSS sg13_lv_nmos w=25u l=0.3u ng=5
xtgn   vtrim vdd   vtrimh VSS sg13_lv_nmos w=2u l=0.13u     $ high range, VTRIMH follows VTRIM
xtgp   vtrim VSS   vtrimh vdd sg13_lv_pmos w=2u l=0.13u
xmnh   bot  vtrimh VSS  VSS sg13_lv_nmos w=25u l=0.3u ng=5

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.csparam vsupply = {vdd}

.control
* Power-up from zero, so that inputs of the wrong sign run CT to a rail
tran 2n 4u
meas tran ct_end find v(ct) at=4u
meas tran vref_end find v(xdut.vref) at=4u
meas tran vtrim find v(vtrim) at=4u
let offset_mv    = 1000*(ct_end - vsupply/2)
let reference_mv = 1000*(vref_end - vsupply/2)
let pair_mv      = 1000*(ct_end - vref_end)
print offset_mv reference_mv pair_mv vtrim
.endc

.end
