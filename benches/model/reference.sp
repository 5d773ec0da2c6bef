Costel model currents into the reference load of pads, package and 100 ohm
* ==============================================================================
* reference.sp -- levels load of the model's output currents
* ==============================================================================
* The bench adds the parameters rterm, cout and vcm, the PWL current sources
* iop and ion into OUTP and OUTN, and the control lines.

* ------------------------------------------------------------------------------
* Norton load of each pin
* ------------------------------------------------------------------------------

vss   VSS   0     0
vcm   CT    VSS   {vcm}
rtp   OUTP  CT    {rterm}
rtn   OUTN  CT    {rterm}
cop   OUTP  VSS   {cout}
con   OUTN  VSS   {cout}

* ------------------------------------------------------------------------------
* Pads, package and 100 ohm as in the levels bench
* ------------------------------------------------------------------------------

xpp   OUTP  LP    pad_package
xpn   OUTN  LN    pad_package
xfar  LP    LN    far_end

.include ../include/pad.spice
.include ../include/far_end.spice

.end
