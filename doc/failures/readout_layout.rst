Read block layout
=================

Four faults met while drawing ``readout`` (``layout/readout.py``), each found by DRC or by the
extracted capacitance before the block passed.

1. The middle contact stripe of the RSEL stack, turned on its side, had 0.08 um2 of Metal1 against
   the 0.09 um2 minimum (M1.d), and single via pads failed M1.d and M2.d the same way. The Metal1
   over the stripe and the pads were made larger.
2. With Metal2 VSS teeth alone between the slices, neighbouring hold nodes still coupled by 8 aF
   through Metal1 in the stack row. Metal1 VSS teeth under the Metal2 ones removed it, and no two
   hold nodes couple in the extraction.
3. The diode's Metal1 bar sat too close to the VDDR ntap ring (M1.b, M1.e). The ring moved up by
   0.05 um.
4. The first floorplan gave the read bus 15.5 fF of wiring over 27.8 um. The enable and reset logic
   moved to the left end, the slice pitch came down from 2.4 to 2.0 um and the bus to 0.2 um width,
   which brought it to 11.9 fF.

Magic gives a MOS whose source and drain share one net that net's Metal1 area as its junction area.
The reset dummy on the bus is extracted with as = 4.16 pm2 and ps = 52.8 um, about 4.8 fF of
junction on the bus that the drawing does not have. The dummies on the precharge pairs' middle
nodes in ``holdarray`` get as = 0 on one finger and the model's default junction in its place.
Both make the simulated bus and middle nodes a few fF heavier than drawn.
