# First calibration conversion off by 34 LSB

## Seen

In the first whole-circuit run the +Vref/4 x2-mode conversion, the first after reset, was off by 34 LSB and its residue was wrong, while the later conversions were close.

## Cause

The bench reset the sequencer with a 2 ns PD pulse, which also powers the bias down. The bias needs about 250 ns to recover from power-down (`bias_startup`, `pd_recovery_ns`), and the first conversion sampled about 180 ns after PD fell.

## Fix

The bench's PD pulse is 0.3 ns long. It resets the sequencer, whose PD input acts at once, and the bias rides through it; the first conversion is now within 0.3 LSB at every corner (`adc_dc` conversion 0). Recovery from a real power-down is measured by `bias_startup`, and the sequencer holds VALID low for two conversions after PD.
