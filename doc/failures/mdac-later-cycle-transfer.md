# MDAC: later cycles amplify less than the first

## What was seen

The residue transfer bench (`residue_transfer`) fits the held residue of the first cycle against the sampled input and that of a later cycle against the residue held before it. With CH's hold switch at W = 8 um, the later cycles' gain was 0.17 % (x2 mode) and 0.21 % (normal mode) below the first cycle's at tt. The DAC gain differed by 0.02 % only. The calibration takes Wb from cycles that all follow a held residue, so the first digit carries the whole difference.

## Cause

The summing nodes float between the fall of chhold at the end of phase 2 and the closing of the amp switches at the start of phase 1. chhold's channel charge splits between CH's bottom plate and the summing node while the hold loop is still partly closed, and the split differs between the two sides in proportion to the held residue. In the tt run the summing nodes were left 8.2 mV apart (differential) after holding 0.9 V, against 0.01 mV before the first cycle, whose hold phase holds the reset output. When amp closes, that charge on the OTA's input capacitance (about 0.4 of C2) is moved into C2, and the next residue loses about 3.6 mV per volt of held residue. The OTA output also swings about 0.25 V open loop during the non-overlap gap, but the charge on the floating top plates is conserved, so that swing leaves no error.

The memory scales with the switch width (4.3 mV at W = 4 um, 2.1 mV at W = 2 um). A half-size dummy switch on the summing node, clocked on the complement, did not change it (8.8 mV), because the dummy cancels the common part of the charge and not the split.

## Fix

The hold switches (`xshhp`, `xshhn`) are now W = 1 um. Their Ron sits in the hold loop in series with CH, and the pole it makes stays above 1 GHz, so the hold loop's phase margin and the settling of C1 and C2 by ph2e are kept. The gain difference is 0.016 % at tt. The figures of every corner are in the row `transfer_gain_difference`.
