# MDAC: first transmission gates too resistive at ss_cold

## What was seen

The first gate (`nfet_01v8_lvt` 6 um, `pfet_01v8_lvt` 12 um) gave a peak Ron of 1.52 kohm near 1.1 V at ss_cold in `switch_ron`, against 500 ohm.

## Cause

At ss, -40 °C and 1.71 V both devices are close to threshold in the middle of the range, where the NMOS also carries body effect.

## Fix

The gate is now 16 um and 40 um (L = 0.15 and 0.35 um). `switch_ron` reads 417 ohm at worst over 0.4 to 1.4 V at ss_cold and 129 ohm at ff_cold. The DAC gates to VREFP and VREFN pass only one level each. They use a smaller gate (4 um and 14 um) that reads 239 ohm at 0.4 V and 392 ohm at 1.4 V at ss_cold, and 358 ohm and 473 ohm at ss_hot, because the large gate injected enough charge into C1 to disturb the hold transfer (see the note on the hold transfer).
