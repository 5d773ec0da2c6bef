# Extracted Fingers and CPU Time

## 1. Problem

Once legdrv_p, legdrv_n, emref and cmota were simulated from Magic's
capacitance extraction, as outstage already was, a clean `make test` on this
8-core machine took 239 CPU minutes (14197 s user, 145 s system, run of
92b9053 while other simulations shared the machine) against 126 to 141 before.
The budget is 150.

## 2. Cause

Magic extracts every finger as a device of its own. The five drawn cells held
438 MOS instances in their extractions against about 110 in their schematics,
which give each array as one instance with ng fingers. A held-state loading
transient of the cm bench (tt, sample 3, cm_rp_high_hold) spent 995
iterations on 168 time points in both cases, but its matrix load took 5.5 s
against 0.9 s before the core was drawn, and the deck took 8.3 CPU s where it
had taken 3.9.

## 3. First attempt: fingers as ng

layout/merge.py first wrote each set of parallel fingers as one device with
ng fingers, the total width and the summed junction areas and perimeters. A
single-device test at tt (four 2/0.13 um NMOS fingers against one 8/0.13 um
device with ng=4, as given) gave the same drain current to six digits, but a
drain capacitance of 4.41 fF against 5.80 fF, because the kit's PSP model
treats the given perimeters of a multi-finger device differently. eye5 at tt
read 21.35 mW and a common mode in traffic of -20.9 mV against 22.21 mW and
-33.0 mV from the plain extraction. The ng form was dropped.

## 4. Fix: equal fingers with m

Fingers on the same four nets with the same sizes and the same junction
areas and perimeters (after turning a finger whose drain and source are the
other way round) are now written once with m, which the kit's MOS subcircuit
multiplies exactly. The same single-device test gave 5.799 fF and the same
current in both forms. The kit scales each device's threshold and mobility
mismatch by its m, so a group keeps the spread of its fingers; only the width
offset is drawn once for a group rather than once a finger. End fingers, whose
junctions differ, stay apart.

`make layout` runs `signoff extract` on each drawn cell and then
layout/merge.py, and the models configurations give each drawn cell
`extracted = "build/merged/CELL.spice"`, which signoff checks against the
schematic and against the capacitance of its own extraction. The analog
configurations of the drawn cells keep signoff's own extraction.

| Figure, tt | Plain extraction | Merged with m |
|---|---|---|
| MOS instances in the five cells | 438 | 146 |
| cm_rp_high_hold deck, CPU s | 8.26 | 3.39 |
| eye5 height (mV) | 342.13 | 342.07 |
| eye5 jitter (ps) | 18.77 | 18.77 |
| eye5 power (mW) | 22.205 | 22.206 |
| eye5 common mode in traffic (mV) | -32.97 | -33.67 |
| cm nominal offset (mV) | -6.717 | -6.717 |
| cm at tt with 30 samples, CPU s | not run alone | 575 |

The mismatch samples draw other values once the fingers are grouped, so the
sample figures move (cm at tt: -20.3 to +2.8 mV before, -17.0 to +5.1 mV
after). The plain-extraction eye5 figures come from the `make test` run of
92b9053, and the merged ones from `signoff sim` at tt on 1b4c5f6 with the merge,
whose cmota has the larger mirror of doc/notes/cmota-layout.md (section 7.9),
which can account for the 0.7 mV of common mode. The two deck times come from
the same deck of that cm run, rerun by ngspice alone with each netlist.
