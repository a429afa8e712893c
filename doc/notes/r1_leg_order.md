# R1's resistor bodies coupled to legs of opposite phase

## Failure

The capacitance-only extraction of rm_ring_r1 puts each rppd body on a floating net of its own, tied off by a 1e15 ohm resistor, so every coupling from a body to a neighbouring leg loads nothing in any bench. The earlier drawing hung eight 43.25 um legs side by side at 1.4 um pitch in the order a1, b1, a2, b2, a3, tap, so three inverters had their input leg beside their own output leg, which swing in opposite phase, with 0.58 fF between neighbouring bodies. The split-leg bench, which halves each leg at its body net and keeps the extraction's body couplings, gave R1's divided period 5.197 ns as extracted and 5.921 ns with the bodies restored, a shift of +13.9% at tt (`python3 benches/split_leg.py` on the extracted R1 of that drawing with a tt header, extracted R1 and schematic buffer). With only the body-to-body couplings of the two dummies kept the shift was +1.9%, and with only those of the two same-resistor pairs it was -0.4%, so the opposite-phase pairs carried almost all of it.

## Fix

Each resistor is now six legs of 12.5 um in series, and its six legs sit side by side in one group, so close neighbours swing nearly in phase. The three groups follow the ring in the order b1..a2, tap..a1, b2..a3, so each group edge faces a node about 70 degrees away rather than an inverter's own output, and groups and dummy legs are 3.0 um apart (2.5 um between bodies). The split-leg row then reads +0.56% at tt, +0.62% at ss_cold and +0.54% at ff_hot against its 1% (`signoff sim signoff/railmeter.toml split_leg --corner C`, extracted R1). Of the +0.56% at tt, the split alone without body couplings gives -0.79%, the body-to-body couplings +0.68% (of which the dummies +0.27%), and the couplings from bodies to wires the rest.

The planted fault tests/faults/r1_leg_order.patch wires the same groups in ring order, which puts each stage's input leg one group gap from its own output leg. On a patched copy the row read 1.06%, 1.18% and 1.01% at tt, ss_cold and ff_hot (the same command in the copy), so it is caught at every corner, though by little at ff_hot.

## Limits of the check

The bench joins each body at its leg's mid-point, which lumps a coupling that is spread along the leg. It drops the coupling from a body to ground, which the kit's rppd model carries as its own substrate capacitance, so a grounded wire or shield beside a leg would be invisible to it; the array therefore has no grounded metal beside a leg, and the dummies are rppd legs whose bodies the bench ties to ground. The extraction's behaviour itself stays open in signoff/pending.
