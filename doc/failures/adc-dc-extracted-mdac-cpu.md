# Whole-circuit run with the extracted MDAC takes twice its CPU budget

## What was seen

With the MDAC taken from its extracted layout, `adc_dc` at tt took 853 s of CPU time (`signoff sim ... adc_dc --corner tt --samples 0`, six simulations sharing the machine), against the 480 s a corner that the whole-circuit bench is allowed. The same command with `--schematic` took 308 s with two or three simulations sharing the machine. The largest corrected error was 0.67 LSB against 0.45 LSB on the schematic.

## Cause

Magic extracts every finger as a transistor of its own, so the MDAC's 147 transistors become 551 and the converter's 539 become 943. The whole-circuit run took 20920 time points against 19405 on the schematic, but each point cost 38 ms against 15 ms. The 986 wiring capacitors add no nodes, since the extraction keeps one node per net.

## Fix

Not fixed. A trial netlist that merges the parallel fingers of each device back into one transistor, with the sum of their widths and junction areas and every capacitor that Magic extracted, ran the same bench in 338 s with two simulations sharing the machine. It gave 0.45 LSB, 1.131 mA and block gains within 0.01 % of the per-finger netlist's. It would enter the configuration through the cell's `extracted` key. It draws one mismatch sample for each merged device where the extraction draws one for each finger, which changes the `vocm_mismatch` samples, so it is not used yet.
