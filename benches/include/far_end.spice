* ==============================================================================
* far_end.spice -- floating 100 ohm line termination
* ==============================================================================

.subckt far_end INP INN
Rterm   INP   INN   100
.ends far_end
