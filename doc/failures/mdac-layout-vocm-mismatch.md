# Extracted MDAC: output common mode spreads past 10 mV over mismatch

## What was seen

With the MDAC taken from its extracted layout, the `vocm_mismatch` row (`signoff sim signoff/cyclic_adc.toml mdac_settling --corner tt --samples 4`) read -10.8 to +24.0 mV, with two of the four samples outside 10 mV and a spread (sigma) of 16.6 mV. The same command with `--schematic` read +0.2 to +6.3 mV with a spread of 2.7 mV. Without mismatch the extracted netlist reads +2.4 mV and the schematic +0.3 mV.

## Cause

Not established. Magic extracts each finger as a transistor of its own, so each finger gets its own mismatch draw, where the schematic draws once for each multi-finger device. If the kit's mismatch followed the area law in both forms, the two spreads would agree. A trial netlist with the fingers merged back into one device each, and every extracted capacitor kept, read -10.0 to +0.2 mV with a spread of 4.9 mV. With four samples each these spreads are rough, but the per-finger netlist spreads about three times as far as either of the other two. Whether the kit scales a multi-finger device's mismatch by its whole area, and so whether the schematic has understated the spread, was not checked.

## Fix

Not fixed. The row is listed in `signoff/pending`. The common-mode reference compares one small replica branch against the OTA's output branches, so a larger replica, or a common-mode reference that does not rest on a replica's match, is where a fix would start once the kit's per-finger mismatch is understood.
