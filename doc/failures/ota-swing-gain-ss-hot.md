# OTA gain at full swing falls to 44 dB at ss_hot

## Seen

`ota_loop` prints the DC gain with the outputs at +-0.5 V per side (`a0_swing_db`). It reads 58.0 dB at tt, 57.5 dB at ss_cold and 61.2 dB at ff_cold, but 44.4 dB at ss_hot, against 52 dB.

## Cause

At ss_hot the supply is 1.71 V, and with OUTP at 1.4 V the PMOS load and its cascode share 0.31 V. At 85 C their saturation voltages rise, so the cascode leaves saturation near the top of the swing. The load and cascode were already widened once (L = 1 um, 660 um and 300 um) and the load's Vsd set near 0.18 V for the ss_cold swing (see the note on the LVT input pair), which is one recorded attempt.

## Effect and status

The gain drop adds a bend to the residue near full scale at ss_hot only. The whole converter still converts the eight DC levels within 0.75 LSB there (`adc_dc`, ss_hot). The +-0.95 FS levels put the first residue at 0.9 V differential (0.45 V per side), just inside the +-0.5 V per side at which the figure is read; no sweep of the residue against output level has been run yet. The row stays pending with its figure. A fix needs more headroom at the top, for example a lower VOCM with VCM, or a load bias that tracks temperature.
