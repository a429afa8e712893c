# Rule failures while packing the ring core

## Failures

Three failures came up while the core was packed, each found by `signoff run signoff/rings.toml --only drc,lvs`. With 1.5 um between leaves, NBL.b (1.5 um between the buried layers that the well ties draw) failed between REF and R2 and between R2 and R1. Where an R1 output track met its leg's drop a few tenths of a micron from the leg's head, the via landings left Metal2 notches below 0.21 um (M2.b) and one drop of 0.084 um2 (M2.d). When R1 was raised so that its top meets R2's, the first script raised REF too, so the core's vss label no longer lay on REF's rail and LVS found the nmos bodies of REF and R2 on an untied substrate net.

## Fixes

The leaves are 1.8 um apart. Each drop from an output track to its leg is one Metal2 bar as wide as a via landing and at least 0.70 um long. Only R1 is raised, and the vss rails of R2 and R1 are joined by a Metal1 bar in the gap that spans both rail heights. DRC then shows no error and LVS matches on every cell.
