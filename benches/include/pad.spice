* ==============================================================================
* pad.spice -- output pad, ESD and package
* ==============================================================================

.subckt pad_package PAD LINE
Cpad    PAD   0     1.2p
Lbond   PAD   LINE  1n
Cline   LINE  0     0.3p
.ends pad_package
