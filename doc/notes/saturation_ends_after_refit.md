# Saturation ends out of reach after the refit

After the tables were refitted on R1's 1.2/2.4 um inverters, `make vectors` stopped: "no counts of the fast window reach the end offset high: offset steps 478, 511 expected". Over the bench's count range, ring clocks 1 to 5 times the reference's frequency, the new tables read no calibration low enough to hold the offset at +511 steps (476 at most), and no conversion at the last node low enough to hold the code at 1 after the lowest offset (9929 LSB at a ratio of 5 against the 8192 that the offset takes away); the earlier tables reached both (533 steps, 7624 LSB). Widening the range for every end step let the below-node-0 search pick a calibration just above node 0, which is not held, because its rank did not prefer a held result.

Fix: benches/rtl.py gives the two ends that need it a range of their own (END_RANGES: R2 down to a quarter of the reference's frequency for the offset, and R1 up to twelve times it for the code), the other steps keep 1 to 5, and the ranks of the node ends prefer a held calibration before an offset in range. The counts stay within the 13-bit counters, and the RTL bench and the model vectors take the ranges from the same table (`make vectors`, `make rtl-test`: 98 vectors, no failure).
