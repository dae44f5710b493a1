# Extracted MDAC: later cycles' gain drifts from the first cycle's

## What was seen

`residue_transfer` on the extracted MDAC (`signoff sim signoff/cyclic_adc.toml residue_transfer --corner C --samples 0`) gives a `transfer_gain_difference` of 0.092 % at tt, 0.094 % at ss_hot, 0.0997 % at ss_cold and 0.106 % at ff_cold, against 0.1 %. The same bench with `--schematic` gives 0.008 % at tt, 0.027 % at ss_cold and 0.028 % at ff_cold. The fit error stays under 0.03 LSB on the extracted netlist.

## Cause

The drawn wiring of the C1/C2 top plates sets it. The drawn wiring adds 0.07 to 0.08 % at every corner, so the difference behaves like a capacitance ratio rather than settling, which changes with the OTA's speed. The first cycle starts from top plates that the tops switch has just set, while a later cycle starts from the charge that the hold phase left on the floating top plates and summing nodes (`doc/failures/mdac-later-cycle-transfer.md`). Runs of `residue_transfer` at ff_cold on copies of the extracted netlist, each without one group of wiring capacitors (the capacitors between the top plates and C1/C2 bottom plates, which stand in parallel with C1 and C2, were kept), gave these figures.

| Wiring capacitors taken out | transfer_gain_difference at ff_cold |
|---|---|
| none | 0.106 % |
| those of the top plates and the summing nodes (107) | 0.017 % |
| those of the top plates (24) | 0.034 % |
| those of the summing nodes (83) | 0.088 % |
| those of the hold plates (34) | 0.106 % |

In the extracted netlist each top plate carries 33 fF of wiring to ground.

## Fix

Not fixed. The row is listed in `signoff/pending`. The top plates' wiring to ground has to shrink, for example with their met4 lines kept off the dummy ring and their track moved next to the row, and the summing nodes' after that.
