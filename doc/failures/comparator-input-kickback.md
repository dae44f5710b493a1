# Comparator decided against a 250 mV overdrive in the whole circuit

## Seen

In the first whole-circuit run at tt, the +Vref/2 calibration conversion amplified with D1 = 0, so its residue went to +0.997 V instead of about 0. At the strobe of clock 0 the comparator inputs sat at +0.5 V, 250 mV above the +Vref/4 threshold, and the high comparator still latched 0. Standalone it decided correctly at the same levels.

## Cause

In clock 0 the comparators reach the calibration level through the input selector, whose gates were 1 um (NMOS) and 2 um (PMOS). At 1.15 V the NMOS is nearly off and the PMOS alone gives about 4.5 kohm, so the node behind the selector is a few kilohms. When the tail switches on, the winning side's drain falls first and pulls its own gate down through Cgd (160 mV here), which works against the decision. A standalone run with both comparators on one input pair flipped the decision at 10 kohm of source resistance and decided correctly at 7 kohm and below.

## Fix

The comparator input selectors are four times wider (4 um and 8 um LVT), near 1.2 kohm over the range, so the kick is restored during regeneration.
