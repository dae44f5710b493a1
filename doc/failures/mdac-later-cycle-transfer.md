# MDAC: later cycles amplified less than the first

## What was seen

The residue transfer bench (`residue_transfer`) fits the held residue of the first cycle against the sampled input, and that of a later cycle against the residue held before it, in x2 mode and in normal mode. With the first switch sizes (amp switches W = 8 um, hold switches W = 8 um) the later cycles' gain was 0.17 % (x2) and 0.21 % (normal) below the first cycle's at tt. The calibration takes Wb from cycles that all follow a held residue, so the first digit carries the whole difference. A transfer bench run at half the clock rate gave the same difference, so it is static.

## Cause

The summing nodes float twice in every cycle, and each time a switch releases its channel charge onto them.

- At the end of phase 2, chhold opens while the hold loop is still partly closed. Its charge splits between CH's bottom plate and the summing node, and the split differs between the two sides in proportion to the held residue. At tt the summing nodes were left 8.2 mV apart (differential) after holding 0.9 V, against 0.01 mV before the first cycle, whose hold phase holds the reset output. When amp closes, that charge on the OTA's input capacitance (about 0.4 of C2) moves into C2, and the next residue loses about 3.6 mV per volt of held residue. The memory scaled with the switch width (4.3 mV at W = 4 um, 2.1 mV at W = 2 um). A half-size dummy switch clocked on the complement did not change it (8.8 mV), because the dummy cancels the common part of the charge and not the split.
- At the end of phase 1, the amp switches open. At ss_cold they left 4.7 mV (differential) on the summing nodes for a 0.38 V residue, nearly the same for larger residues. That charge is shared with CH when chhold closes, so the held value lost about 2 mV with the sign of the residue. This bent every transfer into an S shape (0.27 LSB after a straight-line fit at ss_cold) and left part of the first-to-later difference.

The OTA output swings about 0.25 V open loop in the non-overlap gap, but the charge on the floating top plates is conserved, so that swing leaves no error.

## Fix

The amp switches are now W = 2 um and the hold switches W = 0.7 um. Their Ron sits in the amplify and hold loops, which cost a few degrees of phase margin (the hold loop has 65.7 deg at ff_cold). Every cycle now transfers alike within the figures below, from `signoff sim ... residue_transfer` at each corner.

| Corner | gain_difference_pct | fit_error_lsb |
|---|---|---|
| tt | 0.005 | 0.017 |
| ss_hot | 0.007 | 0.021 |
| ss_cold | 0.022 | 0.049 |
| ff_cold | 0.027 | 0.036 |

The hold loss that `mdac_settling` reports (`hold_error_pct`) fell from 0.081 % to 0.038 % at tt.
