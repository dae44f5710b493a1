# MDAC layout: wiring load slows the residue at ss_hot

## What was seen

On the extracted netlist, `mdac_settling.error_pct` is 0.017 %FS at tt, 0.021 %FS at ss_cold and 0.0014 %FS at ff_cold, but 0.091 %FS at ss_hot against 0.05. The schematic gives 0.014 %FS at ss_hot.

## Cause

The drawn core is one row of devices 1.3 mm long over a shielded routing channel. Each output carries about 270 fF of wiring: 102 fF to ground, 40 fF to VDD, 28 fF inside the PMOS cascode, 24 fF at the edges of the hold capacitor and 33 fF to the C1 and C2 plates. Each summing node carries about 60 fF, and the P-side C2 bottom plate, which joins the output while amplifying, carries 85 fF to ground and 33 fF to VDD. The schematic's estimate was 10 fF on each of these nets. At ss_hot the OTA has the least gm, so the extra load moves the error at the sampling instant from 0.014 to 0.091 %FS. Two runs of the extracted netlist at ss_hot with some of its capacitors taken out show where the time goes. Without every capacitor on `outp` and `outn` the error is 0.040 %FS, and without every capacitor on the summing nodes, top plates and hold-capacitor plates it is 0.053 %FS, so both the outputs and the inputs must lose about half of their wiring.

## Fix

Not fixed yet. Placing the arrays beside their switches and the OTA cut the output wiring from 320 fF to 270 fF and the summing node from 100 fF to 60 fF, and moved the ss_hot figure from 0.124 to 0.091 %FS. Keeping the whole OTA in one block between the CMFB halves shortened its inner nodes but lengthened the outputs, and gave 0.102 %FS, so the loads and sinks stay outside. Folding the row around the OTA, so that the outputs and summing nodes run under 100 um, or more OTA current, is still needed. The row stays in `signoff/pending`.
