# Whole-circuit run with the extracted MDAC takes twice its CPU budget

## What was seen

With the MDAC taken from its extracted layout, `adc_dc` at tt took 853 s of CPU time (`signoff sim ... adc_dc --corner tt --samples 0`, six simulations sharing the machine), against the 480 s a corner that the whole-circuit bench is allowed. The same command with `--schematic` took 308 s with two or three simulations sharing the machine. The largest corrected error was 0.67 LSB against 0.45 LSB on the schematic.

## Cause

Magic extracts every finger as a transistor of its own, so the MDAC's 147 transistors become 551 and the converter's 539 become 943. The whole-circuit run took 20920 time points against 19405 on the schematic, but each point cost 38 ms against 15 ms. The 986 wiring capacitors add no nodes, since the extraction keeps one node per net.

## Fix

`make extracted` now merges the fingers (`tools/merge_fingers.py`): parallel fingers with the same gate, bulk, length and finger width become one transistor with their widths and junction areas summed and `nf` set to their count, so the kit bins it by w/nf and scales its mismatch by the whole area, as in the schematic. Every extracted capacitor is kept. Both configurations take this netlist through the cell's `extracted` key, and signoff matches it against the schematic before each run. The MDAC's 551 transistors become 129.

## Still open

The whole run is still over its budget. A 1.6 us piece of the tt deck, run alone, took 126 s: 8360 accepted time points, 45,400 Newton iterations (4.5 a point) and 68 s of device evaluation. Run beside three other simulations, the same piece took 330 s, with the device evaluation 3.4 times slower, so the CPU seconds that `adc_dc` prints depend on how busy the machine is (about 920 to 1,100 s a corner with six to eight simulations running). Without the forced time points the piece needed 32 % fewer points but only 2 % fewer iterations, and looser `abstol` or `vntol` saved nothing. The row stays in `signoff/pending` as `adc-dc-cpu`.
