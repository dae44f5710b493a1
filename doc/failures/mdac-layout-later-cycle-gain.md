# Extracted MDAC: later cycles' gain drifts from the first cycle's

## What was seen

`residue_transfer` on the extracted MDAC (`signoff sim signoff/cyclic_adc.toml residue_transfer --corner C --samples 0`) gives a `transfer_gain_difference` of 0.092 % at tt, 0.094 % at ss_hot, 0.0997 % at ss_cold and 0.106 % at ff_cold, against 0.1 %. The same bench with `--schematic` gives 0.008 % at tt, 0.027 % at ss_cold and 0.028 % at ff_cold. The fit error stays under 0.03 LSB on the extracted netlist.

## Cause

Not established. The drawn wiring adds 0.07 to 0.08 % at every corner, so the difference behaves like a capacitance ratio rather than settling, which changes with the OTA's speed. The first cycle starts from a summing node that the reset switch has just set, while a later cycle starts from the charge that the hold phase left on the floating summing node and top plates (`doc/failures/mdac-later-cycle-transfer.md`). The drawn summing nodes carry 39 and 44 fF and the top plates 33 fF each to ground, against the schematic's device capacitance alone, which is where a search would start.

## Fix

Not fixed. The row is listed in `signoff/pending`. Runs of the extracted netlist with the wiring capacitance of the summing nodes, the top plates and the hold plates taken out one group at a time would show which of them sets the figure.
