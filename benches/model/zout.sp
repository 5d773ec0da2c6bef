Costel output stage impedance at each pin, legs and sources off
* ==============================================================================
* zout.sp -- termination and pin capacitance of outstage
* ==============================================================================

vss   VSS    0     0
vdd   VDD    VSS   {vdd}
vct   CT     VSS   {vdd/2}

* Sources and legs off
vbp   VBP    VSS   {vdd}
vbn   VBN    VSS   0
vtr   VTRIM  VSS   0
vth   VTRIMH VSS   0
vga   GPA    VSS   {vdd}
vgb   GPB    VSS   {vdd}
vna   GNA    VSS   0
vnb   GNB    VSS   0

* 1 A into one pin at a time
ipp   VSS    OUTP  dc 0 ac 1
ipn   VSS    OUTN  dc 0 ac 0

xout  VDD VSS OUTP OUTN CT VBP VBN VTRIM VTRIMH GPA GPB GNA GNB outstage

.control
set wr_vecnames
set wr_singlescale
ac lin 41 10meg 4g
let zr = real(v(outp))
let zi = imag(v(outp))
wrdata zout_p.txt zr zi
alter ipp acmag=0
alter ipn acmag=1
ac lin 41 10meg 4g
let zr = real(v(outn))
let zi = imag(v(outn))
wrdata zout_n.txt zr zi
.endc

.end
