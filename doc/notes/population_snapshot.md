# Population sweep split by a netlist edit

The first training sweep (`make -j3 population`, schematic) gave tt MOS with res_wcs a reference period 5% shorter than tt at 1.20 V and 0 C (9.48 against 10.02 ns), although the two decks differed only in the resistor parameters. The ring netlists in circuits/ had been rewritten while the sweep ran, so parts started before and after the edit saw different rings. Every part now includes the netlists from one snapshot (build/population/circuits, with its digests in build/population/circuits.sha), taken once per sweep. The second sweep from the snapshot is the one recorded in the calibration description.
