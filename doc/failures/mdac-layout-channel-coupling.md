# MDAC layout: routing channel couples the clocks into the summing nodes

## What was seen

The first layout that matched its schematic ran every net on one met3 track in a channel under the row of devices, packed at 0.4 um spacing. The extracted `mdac_settling` run at tt gave a residue of 0.923 V where the schematic gives 0.998 V, and the common mode of the outputs sat 30 mV off VCM. The extracted netlist held 22 fF between `amp` and `sump` against 1 fF to `sumn`, 21 fF between `chhold` and `sump`, 56 fF between `c1out` and `outp` and 38 fF between the folding node `fp` and `ph1`.

## Cause

Tracks that run side by side for several hundred micrometres couple tens of femtofarads, and the packing put different neighbours beside the P and N nets. The edge of `amp` then puts a charge on one summing node only, which the feedback capacitor turns into about 75 mV of differential error.

## Fix

The channel now holds the supplies first, then every analog net in rows with a ground shield above and below each row, then the control nets, which no analog pin crosses. The summing nodes, top plates, outputs and OTA nodes take the rows nearest the devices. Each source and drain pin runs down between two bulk pins that reach as deep as it does. The P and N halves are placed as mirror images around the input pair. The extracted residue at tt is now 0.994 V, and the largest coupling from a control net to a summing node is under 0.5 fF.
