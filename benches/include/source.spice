* ==============================================================================
* source.spice -- CML stimulus pair with 50 ohm legs
* ==============================================================================
* PAT is the normalised pattern, 0 to 1 V.  Open-circuit levels are VDD for a
* one and VDD - swing for a zero; OUTN carries the complement.

.subckt cml_source OUTP OUTN PAT VDD params: swing=0.4
Bp      op    0     V = V(VDD) - swing * (1 - V(PAT))
Bn      on    0     V = V(VDD) - swing * V(PAT)
Rp      op    OUTP  50
Rn      on    OUTN  50
.ends cml_source
