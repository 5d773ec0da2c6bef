* ==============================================================================
* latches.spice -- start state of the four CML latches
* ==============================================================================
* A symmetric latch otherwise starts balanced.  Dn and Dp both start at one.

.ic v(xdut.xcore.xret.mqp)={vdd}     v(xdut.xcore.xret.mqn)={vdd-0.4}
.ic v(xdut.xcore.dnp)={vdd}          v(xdut.xcore.dnn)={vdd-0.4}
.ic v(xdut.xcore.xdly.mqp)={vdd}     v(xdut.xcore.xdly.mqn)={vdd-0.4}
.ic v(xdut.xcore.dpp)={vdd}          v(xdut.xcore.dpn)={vdd-0.4}
