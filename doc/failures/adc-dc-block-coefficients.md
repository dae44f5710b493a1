# Block coefficients: x2 gain 0.3 % away from the whole circuit

## Seen

`adc_dc` took Wb and Wf from a block run of the MDAC at reltol 1e-4 and ran the whole circuit at reltol 1e-3 with bypass. At ff_cold the block's x2 gain was 1.9868 and the whole circuit's 1.9936. Run with the whole circuit's settings, the block gave 1.9916 to 1.9925, so the gap looked like simulator tolerance.

## What was run

At ff_cold, on the landed schematics, each x2 gain from ±Vref/4:

| Run | Trapezoidal, reltol 1e-3, bypass | Gear, reltol 1e-3 | Trapezoidal, reltol 1e-4 |
|---|---|---|---|
| Block, ideal control edges | 1.9916 | 1.9869 | 1.9865 |
| Block, real clock generator and decode | 1.9929 | 1.9918 | |
| Whole circuit, calibration conversions | 1.9936 | 1.9924 | 1.9923 |

The block at reltol 1e-5 gave 1.9870. Gear at reltol 1e-3 lands within 0.01 % of the converged runs, and the trapezoidal rule with bypass moves the block and the whole circuit alike, by +0.05 % and +0.06 %.

## Cause

The tolerance was the smaller part. With converged settings the block with ideal control edges was still 0.27 % below the whole circuit, and the same block driven by the real clock generator and switch decode came within 0.03 %. The block's schedule opened and closed every switch on the ideal phase edges, while the decode delays each control by its own gates and loads.

## Fix

The block run in `tools/adc_dc.py` now drives the MDAC through `clockgen` and `decode`, with the sequencer's mode bits from sources timed as the sequencer sets them (`tools/schedule.py`, `mode_pwl`). The block and the whole circuit share one set of simulator settings (`OPTIONS`, `MAX_STEP`). Gear or reltol 1e-4 would double the whole run to about 14 CPU-minutes, beyond the 8-minute budget, so the trapezoidal rule with bypass stays, and its +0.05 % shift is common to both runs.

## Still open

`adc_dc` prints `x2_gain_gap_pct`, the distance between the block's x2 gain and the x2 gain of the whole circuit's calibration conversions. After the later-cycle repair it read 0.050 % (tt), 0.127 % (ss_hot) and 0.037 % (ff_cold) in `signoff sim` runs, against 0.02 %. The VIN conversions of the same runs agree with the block much better: at ss_hot the pairs at ±0.26 and ±0.24 Vref with equal first digits give 1.9941 and 1.9952 against the block's 1.9946. The gap sits in the calibration conversions alone. Their first residues miss the block's prediction by up to 1.1 mV, on the +Vref/4 conversion at ss_hot and on the -Vref/4 conversion at tt, while `caldac_levels` reads the levels within 0.004 % in its own bench. The cause was not found then.

## With the extracted MDAC

With the MDAC from its extracted layout (fingers merged), `adc_dc` read 2.24 LSB at ss_cold, with the VIN conversions' first residues 0.42 % above the block's prediction (+3.8 mV at +0.95 Vref, -4.3 mV at -0.95 Vref) and `x2_gain_gap_pct` 0.23 % (ss_cold) and 0.19 % (ss_hot). Three changes were tried, each on the same whole-circuit runs (`signoff sim signoff/cyclic_adc.toml adc_dc --corner C --samples 0`), with the block run repeated alone and the conversions judged again with its coefficients:

| Attempt | Block x2 gain tt / ss_cold / ss_hot / ff_cold | Gap to the circuit (%) | Largest DC-level error (LSB) |
|---|---|---|---|
| Block as above, read at once | 1.99248 / 1.98589 / 1.98922 / 1.98775 | 0.010 / 0.233 / 0.194 / 0.142 | 0.45 / 2.24 / 1.26 / 1.12 |
| Ten clocks of OTA reset before the first case | 1.99248 / 1.98646 / 1.98859 / 1.98957 | 0.011 / 0.204 / 0.226 / 0.050 | not run |
| Also the converter's comparators, selectors and wire loads on the outputs | 1.98937 / 1.98725 / 1.98774 / 1.98887 | 0.167 / 0.164 / 0.268 / 0.085 | 1.20 / 1.24 / 1.26 / 1.12 |

The extracted common mode starts 0.4 V low and takes about 400 ns to settle, so the warm-up removes a start-up that the circuit no longer sees (its sequencer waits 16 clocks after PD). With the comparators on the outputs the block sees their strobe kick on the held residue as the converter does, and the held residue still moves by about 0.06 mV/ns at the end of phase 2 at ss_cold, so 0.5 mV of difference between two decks is 0.1 % of gain. The clean-clone CI run of commit 32f88c3, on the reworked layout, still read 2.24 LSB at ss_cold (block 1.98704, circuit 1.99278).

A converged run of the first 1.4 us of the ss_cold deck (reltol 1e-4, no bypass) gave the circuit an x2 gain of 1.99263, and converged block runs (trapezoidal with reltol 1e-4, no bypass and 0.2 ns steps, or Gear at reltol 1e-4) gave 1.9858 and 1.9866, so the gap was not the simulator. Laid over each other, the two converged waveforms agreed within 0.1 mV through the amplify phase, and then the block's output fell by 1.3 to 2.4 mV in the last nanosecond before φ1e, where the circuit's did not.

## Cause

The block run stepped VIN to the next case's level half a clock before that case began, which is the end of the previous case's amplify phase. The extracted VIN wiring couples into the MDAC, so the 0.5 V step took 0.3 to 0.5 % from the residue that CH was about to hold. On the schematic there is no such coupling, which is why the block agreed there.

## Fix

The block run now steps VIN a quarter clock into the next case's clock 11, while the OTA is reset and C1 and C2 track VIN. With the same whole-circuit runs (CI run of 32f88c3) and block runs at the same settings, the block's x2 gains became 1.99366 (tt), 1.99329 (ss_hot), 1.99241 (ss_cold) and 1.99250 (ff_cold), 0.006 to 0.063 % from the circuit's, and the DC levels judged again with them lie within 0.45 to 0.57 LSB at the four corners. The warm-up and the converter's comparators on the block's outputs stay.

The coupling itself is a property of the drawn MDAC. In the converter VIN moves while the stage cycles, so a fraction of its change in each amplify phase reaches the held residue. The datasheet gives the figure.
