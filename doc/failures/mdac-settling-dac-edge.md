# MDAC settling: late DAC edge and a slow loop at the slow corners

## What was seen

`mdac_settling` had stepped only the first cycle from reset, with the amplify and DAC lines from ideal sources at φ1's edge, and gave 0.033 %FS at ss_hot. Driven by the converter's own clock generator, decode and comparators, with later-cycle steps from a held residue 30 mV past each threshold and read 4 ns before CH freezes, `signoff sim signoff/mdac.toml mdac_settling` gave these figures (%FS, limit 0.05):

| Corner | First cycle | Later cycle |
|---|---|---|
| tt | 0.0032 | 0.0116 |
| ss_hot | 0.039 | 0.124 |
| ss_cold | 0.037 | 0.072 |
| ff_cold | 0.0081 | 0.0043 |

## Cause

The decode drove dacp, dacn and dacz straight from NOR3 and NOR2 gates, whose pull-up is three or two series PMOS, while every other MDAC line has a 4x driver. At ss_hot dacp took 3.8 ns from 10 % to 90 % and reached half of VDD 1 ns after amp. The reference gates' PMOS, driven by the MDAC's own minimum inverter, turned on about 2.5 ns after amp, and the residue started to move 3 ns late. In the first cycle the DAC moves C1 only by Vref - Vin, so the late edge hardly shows there.

With the DAC lines mended, C1 joins the summing node as the amplify switch closes. The first cycle then settles with the full load of C1 (0.062 %FS at ss_hot and ss_cold), because the amplify loop crosses over at 76 MHz at ss_hot (`ota_loop`, schematic) and the bias block gives only 14 uA at ss_cold. The window from amp to the CH freeze is 19 ns at these corners, and the reading comes 15 ns after amp.

## Fix

Each DAC line is now a NAND3 of φ1, run and the digit's selection, followed by the 4x driver, so φ1 reaches it through two stages as it reaches amp. The selection is made from the latched digit in φ2, off the timed path. The OTA's bias diode is 0.8 of a copy's width, so every OTA current is 1.25 times larger (tail about 520 uA at tt). The drawn core changes in that one device.

With these changes `signoff sim signoff/mdac.toml mdac_settling` gives 0.0051 (tt), 0.025 (ss_hot), 0.020 (ss_cold) and 0.0054 %FS (ff_cold). The OTA's amplify loop crosses over at 90 MHz at ss_hot and ss_cold and 141 MHz at ff_cold, where the hold loop keeps 65.2 deg of phase margin. Its gain at ±0.5 V per side fell from 56.8 to 54.0 dB at ss_hot (limit 52).

## Attempts

The first four rows come from `signoff sim signoff/cyclic_adc.toml mdac_settling`, with the bias block from its schematic, and the rest from `signoff sim signoff/mdac.toml mdac_settling` (%FS, first / later cycle):

| Change | ss_hot | ss_cold |
|---|---|---|
| NAND3 and driver on the DAC lines | 0.062 / 0.053 | 0.062 / 0.029 |
| and the MDAC's control inverters four times wider | 0.059 / 0.045 | not run |
| and every OTA current 1.25 times larger (kept) | 0.026 / 0.023 | 0.022 / 0.022 |
| and both | 0.024 / 0.021 | 0.024 / 0.018 |
| NAND3 and driver, every OTA current 1.25 times larger (kept) | 0.025 / 0.023 | 0.020 / 0.020 |
| NAND3 and driver, sinks and tail 1.2 times larger, loads as before | 0.020 / 0.004 | 0.026 / 0.039 |
| the same, with the sink bias diode in one finger instead of two | 0.025 / 0.007 | 0.020 / 0.048 |
| NAND3 and driver, sinks and tail 1.13 times larger, loads as before | 0.030 / 0.012 | 0.020 / 0.047 |
| NAND3 and driver, sinks and tail 1.2 times larger, loads 1.11 times larger | 0.016 / 0.007 | 0.020 / 0.011 |

The wider control inverters gave little once the OTA was faster and were not kept.

Raising every OTA current costs gain at ±0.5 V per side at the crossings hot at 1.71 V, where the bias block gives 1.1 to 1.4 times its current at tt: 46.8 dB at ff with low resistors, 51.9 dB at sf and 50.7 dB at fs, against 52 dB (`ota_loop`, schematic). The ff case had 53.0 dB before. Moving the cascode bias splits (`xrp` 9 to 11 squares, `xrn` 13 to 15 squares) gave 49.0 to 50.1 dB there, PMOS cascodes a quarter wider 46.7 to 47.9 dB, and loads 1.11 times larger with the tail and sinks 1.2 times larger 50.0 dB. These crossings stand on the pending list.

Raising only the tail and the sinks keeps the gain at those crossings (52.7, 55.9 and 55.3 dB), but it was not kept, for two reasons. First, the pair then steers more current than the sinks can take while the later cycle slews, and at ss_cold the N-side fold node rose 0.24 V and the residue overshot by 26 mV before it settled back with a time constant of about 1.2 ns. The reading then sat on that tail and moved from 0.039 to 0.048 %FS when only the finger count of one bias diode changed. Second, its drawn core changed Magic's device order, so every fixed-seed mismatch sample became another die, and one of the four samples of `vocm_mismatch` read -14.0 mV. With every current scaled by 1.25 the order stays, and the four samples read -4.2, +9.0, -0.9 and -4.4 mV, against -4.5, +8.4, -1.2 and -4.6 mV with the former currents. Over eight samples the output common mode spreads by 4 to 6 mV (one sigma) in every variant tried, so these four samples sit close to their 10 mV limit. Larger common-mode sinks on the tail-and-sinks variant did not narrow it: 4.8/1.0 um units centred the offset but slowed the first cycle at ss_cold to 0.043 %FS, 2.4/1.0 um slowed it at ss_hot to 0.045 %FS, and 3.4/0.7 and 3.4/0.5 um each left one of the four samples at -13.1 and -11.6 mV.

## Sign-off of the drawn core

The settling bench now instantiates the decode, the comparators and the calibration DAC, which have no layout. `signoff run signoff/mdac.toml` therefore counts `residue_settling` and `settling_steps` as met on the schematic and fails them unless they are pending; the first CI run of the new bench failed there. Both rows stand in `signoff/pending` until those blocks are drawn.
