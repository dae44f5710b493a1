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

These figures come from `signoff sim signoff/cyclic_adc.toml mdac_settling`, with the bias block from its schematic (%FS, first / later cycle):

| Change | ss_hot | ss_cold |
|---|---|---|
| NAND3 and driver on the DAC lines | 0.062 / 0.053 | 0.062 / 0.029 |
| and the MDAC's control inverters four times wider | 0.059 / 0.045 | not run |
| NAND3 and driver, OTA currents 1.25 times larger | 0.026 / 0.023 | 0.022 / 0.022 |
| all three | 0.024 / 0.021 | 0.024 / 0.018 |

The wider control inverters gave little once the OTA was faster and were not kept. With the kept changes `signoff sim signoff/mdac.toml mdac_settling` gives 0.0051 (tt), 0.025 (ss_hot), 0.020 (ss_cold) and 0.0054 %FS (ff_cold). The OTA's amplify loop now crosses over at 90 MHz at ss_hot and ss_cold and 141 MHz at ff_cold, where the hold loop keeps 65.2 deg of phase margin. Its gain at ±0.5 V per side fell from 56.8 to 54.0 dB at ss_hot (limit 52).
