# First conversion after power-down had an unknown mode

## Seen

In the first run of the sequencer with the decode, the first conversion after PD turned on both sampling paths (VIN and calibration DAC) and both comparator input selectors, and the first calibration conversion never ran in x2 mode.

## Cause

The CAL synchroniser had no reset, so its edge-detect stage was still unknown when the first CAL edge arrived, and the conversion kind became unknown. The output bridge turned the unknown calmode bit into mid-supply, which opened both paths.

## Fix

The CAL synchroniser is cleared by the PD pin, so CAL held through PD reads as a fresh request once PD falls. A second synchroniser that PD does not clear sees CAL during PD, for the clear of CAL_DONE.
