# Extracted MDAC: output common mode spreads past 10 mV over mismatch

## What was seen

With the MDAC taken from its extracted layout, the `vocm_mismatch` row (`signoff sim signoff/cyclic_adc.toml mdac_settling --corner tt --samples 4`) read -10.8 to +24.0 mV, with two of the four samples outside 10 mV and a spread (sigma) of 16.6 mV. The same command with `--schematic` read +0.2 to +6.3 mV with a spread of 2.7 mV. Without mismatch the extracted netlist reads +2.4 mV and the schematic +0.3 mV. A netlist with the fingers merged back into one device each read -10.0 to +0.2 mV. After the top-plate rework of `doc/failures/mdac-layout-later-cycle-gain.md`, the merged netlist read +2.4 mV without mismatch and -3.8, +14.0, +7.9 and +7.3 mV over the four samples.

## Cause

The common-mode reference was a tenth of one output branch, and its CM sink a single 2.4 x 0.5 um unit. The SC CMFB settles where vcmfb - vcmref equals the output common mode less VCM, so every millivolt that the replica's mismatch puts on vcmref appears on the output. The kit's Vth mismatch for that unit alone is 3.8 mV (sigma), and the replica's tail and fixed sink add current errors that the CM sink turns into a few millivolts more. The OTA's own CM sinks were ten units a side and its other devices ten times wider than the replica's, so their share was smaller.

The merged netlist and the schematic differ in their draws rather than in their spread. The kit divides a device's Vth mismatch by the square root of its whole area (l·w·mult, with w summed over the fingers), so a merged device spreads as its fingers drawn apart do. Each netlist orders its devices differently and so gives every device another draw, and four samples cannot tell spreads of 3 to 7 mV apart. The per-finger netlist's 16.6 mV is further off than the area law explains, and it was not run again, because the converter now simulates the merged netlist.

## Fix

The layout cannot reduce the replica's own mismatch, so the circuit changed. The replica is now four tenths of an output branch instead of a tenth: every replica device has four times the fingers, and the CM sink is four 2.4 um units. It costs 0.11 mA of supply current (`supply_ma` of `mdac_settling` at tt rose from 0.944 to 1.055 mA). The CM sink's Vth share falls by half, to 1.7 mV.

With the larger replica, `signoff sim signoff/cyclic_adc.toml mdac_settling --samples 4 --corner tt` on the merged extracted netlist read +3.0, +1.0, +7.6 and -2.9 mV, and +1.6 mV without mismatch (about 390 s of CPU for the five runs). A netlist in the same device order keeps every device's draw, so the change below moved every sample by about as much as the mismatch-free reading (-3.7 mV).

The layout also put a clock on vcmfb, a node that only capacitors and switches reach. Copies of the merged netlist at tt (`mdac_settling --samples 0`) read -3.2 mV without its 1.15 fF to ph2 and -1.0 mV without its couplings to all four phase lines, against +1.6 mV with them. Of the 1.15 fF, 0.91 fF came from the pin columns of the two vcmfb capacitors, each 3 um from the phase-2 gate pin of the next switch with nothing between them. A ground column now stands beside the top pin of every MIM row, and vcmfb carries 0.26 fF to ph2 and 0.36 fF to ph1.

On the final layout the row reads -0.6, -2.7, +4.0 and -6.6 mV over the four samples, within its 10 mV. Without mismatch (`--samples 0`) the output common mode reads as below.

| Corner | vocm_error_mv |
|---|---|
| tt | -2.1 |
| ss_hot | -2.5 |
| ss_cold | -3.0 |
| ff_cold | -1.6 |

The schematic reads +0.2 mV at tt (`--schematic`). The rest of the offset was not traced. The CMFB's plate nets couple to the phase lines unequally between the two capacitor sets (the A set's vcmfb plate takes 0.31 fF from ph2 where the B set's takes 0.12 fF from ph1), which is where a further search would start. A new netlist order draws again, so the row can move by a few millivolts whenever the layout changes.
