# MDAC: residue lost up to 1.5 % in the hold transfer

## What was seen

In `mdac_settling` the residue settles to 0.998 V in phase 1, but the output held by CH in phase 2 (`hold_v`) is lower. With the first DAC gates the loss was 1.46 % at tt. With the smaller reference gates it is 0.49 % at tt, 0.43 % at ss_hot, 0.31 % at ss_cold and 0.54 % at ff_cold (`hold_error_pct`, in % of the 2 V full scale). C1 and C2 follow the held output to within 0.0003 % by ph2e, so the loss is in the value that CH hands over, not in the settling.

## Cause

The DAC gates open at ph1e, 0.3 ns before ph1 falls, and leave the C1 bottom plates floating. Their channel charge is pushed through C1 into the summing nodes. On the P side (VREFP, 1.4 V) the PMOS dominates and on the N side (VREFN, 0.4 V) the NMOS does, so the kick is differential. The OTA cannot absorb it in the 0.3 ns before the amp switches open. With the first gates the summing nodes were left 34 mV apart (differential) at tt. When chhold closes, that charge is shared with CH and shifts the held residue.

The error depends on the DAC level and on how far the OTA recovers in 0.3 ns, so it is largely a fixed gain and offset per digit, which the calibration absorbs. How much of it depends on the signal has not been measured.

The whole circuit showed the same effect with other numbers: the block's coefficients put the DAC gain at 1.0048, while the residues in the first whole-circuit run at tt gave about 0.998, because the clock generator and decode order the DAC, chtrk and amp edges differently from the block bench. The DC levels then came out 0.8 % large (4.2 LSB at 0.95 FS).

## Fix

CH must be frozen before anything else moves. chtrk still falls with ph1e, but the DAC gates now stay on for all of phase 1 and open with the amp switches at ph1's fall, so their charge lands on nodes that CH no longer sees. The decode gates the DAC with ph1, and the block benches do the same. `hold_error_pct` fell from 0.49 % to 0.081 % at tt and 0.083 % at ss_hot, and what is left is the hold loop's own gain error and CH's switch.
