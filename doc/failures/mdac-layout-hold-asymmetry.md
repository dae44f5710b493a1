# MDAC layout: N half drawn in reverse order kicks the hold capacitor

## What was seen

The first drawing with the switch row over the OTA row gave 0.047 %FS of settling error at ss_hot, but the held residue (`hold_error_pct`) rose from 0.026 % to 0.125 %. The extracted netlist held 0.61 fF between `chtrk` and the N-side hold plate `chbn` against 0.16 fF on the P side, and the amplify and hold clocks coupled up to 0.15 fF more into one summing node or top plate than into the other.

## Cause

The N-side switches and the N half of the OTA row were drawn in reverse order, but each device kept its own pins at its right-hand side. So the N-side track switch had its `chtrk` gate pin beside the exit of the CH plates, where the P side has its drain. When `chtrk` falls at the end of amplify, the extra 0.45 fF puts about 0.8 fC on one hold plate only, which CH turns into 1.5 mV of differential error.

## Fix

Every N half is now the mirror image of its P half, pins included, and each N-side bridge between the channels is the mirror image of its P-side twin. The coupling from every control net to the P and N summing nodes, top plates and hold plates now agrees within 0.05 fF, except `rst`, which is idle while the residue forms. `hold_error_pct` is back to 0.025 % at ss_hot and 0.018 % at tt.
