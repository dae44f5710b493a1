# Comparator: threshold shift from unequal kickback

## What was seen

With ideal threshold sources on thp and thn and the residue node modelled as 1 kohm and 1 pF, the threshold was 255 mV instead of 250 mV at tt. With 2 pF on each threshold tap it was about 253 mV, and a 5 mV overdrive left only 2 mV to decide on.

## Cause

When the tail turns on, the common source node of both input pairs falls from about 0.9 V to ground and pulls every input gate down through its gate-source capacitance. The residue node dropped by about 5 mV in common mode. If the threshold taps drop by a different amount, the two pairs no longer sit at one common mode, and the threshold moves by about that difference.

## Fix

Each threshold tap of the decoupled string is given about 1 pF (one MIM capacitor of 22 x 22 um), close to the residue node's capacitance. Both comparators load every threshold tap and every residue node with one gate each, so the strobe kicks both pairs alike. The measured threshold is now within 1 mV of 250 mV at every corner. If the residue node's capacitance changes much, you should resize these capacitors with it.
