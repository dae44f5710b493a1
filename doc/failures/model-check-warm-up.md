# First x2 check conversion off by 1.5 mV

## Seen

In the first `model` bench, the transistor check of the x2 gain differed from the model by 0.09 % in the first cycle. The residue of the check's first conversion was 1.46 mV away from the fitted transfer, while the other three were within 0.02 mV.

## Cause

The check deck started converting at once. The extracted MDAC's output common mode starts low and settles over several hundred nanoseconds, as `adc_dc` also found, so the first conversion ran before it had settled.

## Fix

The check deck now starts with one conversion at zero input that is not read, as the transfer deck does. The first-cycle x2 gain then agrees within 0.003 % at tt.
