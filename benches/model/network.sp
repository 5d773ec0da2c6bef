Costel model currents into the pads, package, channel and far end
* ==============================================================================
* network.sp -- passive load of the model's output currents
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
* Pads, package, channel and far end as in the transistor benches
* ------------------------------------------------------------------------------

xpp   OUTP  LP    pad_package
xpn   OUTN  LN    pad_package
xch   LP    LN    FARP  FARN  channel
xfar  FARP  FARN  far_end

.include ../include/pad.spice
.include ../include/channel.spice
.include ../include/far_end.spice

.end
