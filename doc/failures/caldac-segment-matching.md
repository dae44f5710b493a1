# Calibration DAC: segment area short of 0.05 % at 3 sigma

## What was seen

The first string used ten 5.73 x 100 um fingers a segment (5,730 um2). The kit's mismatch model gives res_high_po a body sigma of 0.0206/sqrt(W L), which is 0.027 % for that area, and the ±Vref/4 level then has a relative sigma of sqrt(24/64), or 0.61, times the segment sigma. The body alone reached 0.050 % at 3 sigma, and the contact heads (0.063/sqrt(W) on a head that is 1 % of a finger) raised it to 0.052 %.

## Cause

A segment area of 5,700 um2 meets 0.05 % only when the head mismatch is ignored, so it leaves no margin.

## Fix

The fingers were lengthened to 120 um, giving 6,876 um2 a segment. The estimate is now 0.047 % at 3 sigma on ±Vref/4 and 0.027 % on Vref/2, and the zero level uses one tap on both sides. A segment is about 690 ohm at tt and 810 ohm at ss_hot, still under 1 kohm. The slowest level (Vref/2 at ss_hot) still settles to 0.05 % in 23 ns of the 40 ns track, with a time constant of 2.8 ns.
