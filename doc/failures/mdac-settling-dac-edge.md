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

Each DAC line is now a NAND3 of φ1, run and the digit's selection, followed by the 4x driver, so φ1 reaches it through two stages as it reaches amp. The selection is made from the latched digit in φ2, off the timed path.

The OTA then needs more gm at the slow corners. The sink bias diode (`xmb3`) is 11.9 um wide instead of 14.3 um, so the fixed sinks, the tail and the PMOS cascode bias run at 1.2 times their former currents (tail 510 uA at tt), while the loads stay at 160 uA. `xrp` is 11 squares instead of 13, so that the PMOS cascode bias keeps its split at the larger current. The drawn core changes in these two devices. The amplify loop now crosses over at 87 MHz at ss_hot and 88 MHz at ss_cold (`ota_loop`, schematic), and the hold loop keeps 61.9 deg of phase margin at ff_cold.

These were tried on the way. The first four rows come from `signoff sim signoff/cyclic_adc.toml mdac_settling`, with the bias block from its schematic, and the rest from `signoff sim signoff/mdac.toml mdac_settling` (%FS, first / later cycle):

| Change | ss_hot | ss_cold |
|---|---|---|
| NAND3 and driver on the DAC lines | 0.062 / 0.053 | 0.062 / 0.029 |
| and the MDAC's control inverters four times wider | 0.059 / 0.045 | not run |
| and every OTA current 1.25 times larger (bias diode `xmb0` 48 um) | 0.026 / 0.023 | 0.022 / 0.022 |
| and both | 0.024 / 0.021 | 0.024 / 0.018 |
| NAND3 and driver, every OTA current 1.25 times larger | 0.025 / 0.023 | 0.020 / 0.020 |
| NAND3 and driver, sinks and tail 1.2 times larger, loads 1.11 times larger | 0.016 / 0.007 | 0.020 / 0.011 |
| NAND3 and driver, sinks and tail 1.13 times larger | 0.030 / 0.012 | 0.020 / 0.047 |
| NAND3 and driver, sinks and tail 1.2 times larger (kept) | 0.020 / 0.004 | 0.026 / 0.039 |

Raising every OTA current settles best, but it takes the OTA's gain at ±0.5 V per side below 52 dB at three crossings hot at 1.71 V: 46.8 dB at ff with low resistors, 51.9 dB at sf and 50.7 dB at fs (`ota_loop`). There the bias block already gives about 1.4 times its typical current, and the output branches lose output resistance. Moving the cascode bias splits (`xrp` 9 to 11 squares, `xrn` 13 to 15 squares) or widening the PMOS cascodes by a quarter left the ff case at 46.7 to 50.1 dB, and loads 1.11 times larger still gave 50.0 dB there. With the loads kept, the same crossings read 52.7, 55.9 and 55.3 dB.

Kept this way, the later cycle at ss_cold slews with the N-side fold node 0.24 V above its rest. It overshoots by 26 mV 13 ns after CLK rises and comes back with a time constant of about 1.2 ns, so the reading sits 0.8 mV past the final value. The wider control inverters gave little once the OTA was faster and were not kept.

With the kept changes `signoff sim signoff/mdac.toml mdac_settling` gives 0.0063 (tt), 0.020 (ss_hot), 0.039 (ss_cold) and 0.010 %FS (ff_cold), and at the crossings 0.016 %FS or less (sf at -40 C the most).
