# First calibration conversion ran before the bias had restarted

## What was seen

At fs, -40 C, 1.71 V (`make crossings`), the first calibration conversion read 0.013 Vref for +Vref/4 (121 LSB off), and every later conversion was within 1.19 LSB. Its first residue was 0.045 Vref where 0.5 Vref was due. At ss, -40 C with the resistors low, the calibration started one conversion late, after a VIN conversion.

## Cause

`adc_dc` resets the sequencer with a 0.3 ns PD pulse, and that pulse also stops the bias block. The supply current fell to about 0.3 mA and came back to its running value of about 1.1 mA only 320 ns later at fs, -40 C and 450 to 500 ns later at ss, -40 C with the resistors low. The sequencer released its reset two logic clocks after PD and started the calibration at once, so the first conversion sampled with the OTA and VCMI still starting. The CAL synchroniser and the reset release also shared the same logic-clock edges, so which conversion took the request depended on the corner.

## Fix

The sequencer holds its reset for 16 logic clocks (667 ns) after PD falls (`PD_SETTLE` in `rtl/sequencer.sv`). The edge detector's last stage is kept low through the reset, so CAL held high through PD and the settling is taken on the first clock after it, and the first conversion is always the calibration. `adc_dc` keeps CAL high until 1 us and samples its first conversion 17 clocks after the start. The datasheet states the wait.
