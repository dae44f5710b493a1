# Extracted MDAC: later cycles' gain drifts from the first cycle's

## What was seen

`residue_transfer` on the merged extracted MDAC (`signoff sim signoff/cyclic_adc.toml residue_transfer --corner C --samples 0`) gave a `transfer_gain_difference` of 0.092 % at tt, 0.094 % at ss_hot, 0.0997 % at ss_cold and 0.106 % at ff_cold, against 0.1 %. The same bench with `--schematic` gives 0.008 % at tt, 0.027 % at ss_cold and 0.028 % at ff_cold. The later cycles had the higher gain (1.99247 against 1.99037 in normal mode at ff_cold), and the fit error stayed under 0.03 LSB.

## Cause

The wiring coupled each top plate and summing node to its own side's output. The first cycle samples the input while the output short holds both outputs at the common mode, but every later cycle samples the held residue with C1 and C2 tied to the output. A capacitance Cx from a top plate or summing node to the output is therefore charged to the residue in a later cycle only, and it sits beside C2 while amplifying. The later cycles' gain rises by Cx / (C1 + C2), about 0.01 % for each 0.1 fF. The drawn layout had these couplings on each side.

| Coupling in the merged netlist | Before | After |
|---|---|---|
| top plate to output | 0.656 fF | 0.135 fF |
| summing node to output | 0.144 fF | 0.082 fF |
| summing node to the other output | 0.063 fF | 0.063 fF |
| top plate to ground | 33.0 fF | 25.3 fF |

Copies of the merged netlist, each run with `residue_transfer` at ff_cold, separated the two suspects. Without the six capacitors between the top plates or summing nodes and the outputs (0.8 fF a side), the figure fell from 0.106 % to 0.021 %. Without the top plates' 33 fF each to ground it stayed at 0.105 %. The ground load lowers both gains alike and does not set the difference.

Magic extractions of the layout cut into pieces placed the top-plate coupling in three places. The met4 line joining the two C1 and C2 rows ran beside a CH plate (0.21 fF). The lower row's plates and their lines in the gap under it lay over the output's bottom-plate columns in met2 (0.24 fF). The top plates' met2 pin columns crossed the output's track in the routing channel (0.17 fF). The summing nodes' three pin columns crossed the same track (0.048 fF each).

## Fix

The layout now keeps every top plate and summing node clear of the outputs.

- The CH row is the lowest row of each capacitor core, so the output's bottom-plate columns pass only under the dummy row. The C1 and C2 rows above it (ABAB, then BABA) stay common-centroid.
- The C1 and C2 top plates are chained along their rows in met4 and joined by one line over the inner dummy column, whose plates leave a lane free of met4 for it. No top-plate line runs in a gap that an output column crosses.
- In the routing channel the top plates leave their pin columns just under the row and run as met4 straps over the middle of the ground track, so they cross no output track. The ground bridges land on the lower edge of that track.
- In the switch row's channel the summing nodes take the track row nearest the devices, so their pin columns cross no output track.

With the first three changes `residue_transfer` read 0.050 % at ff_cold, and 0.042 % once the summing nodes had moved too.

A ground shield in met3 between the capacitors was tried and dropped, because Magic's full rules keep unrelated met3 1.34 um from a MIM plate (capm.11). The plates are kept apart by distance and by the dummy column instead.

`signoff sim signoff/cyclic_adc.toml residue_transfer --corner C --samples 0` on the merged extracted netlist of the final layout gives these figures, each run 100 to 125 s of CPU.

| Corner | transfer_gain_difference | transfer_fit_error |
|---|---|---|
| tt | 0.036 % | 0.021 LSB |
| ss_hot | 0.045 % | 0.026 LSB |
| ss_cold | 0.050 % | 0.023 LSB |
| ff_cold | 0.043 % | 0.027 LSB |

What remains above the schematic is mostly the coupling between the lower C1 and C2 row and the CH row under it (0.065 fF), and between the top-plate strap and the output columns that pass under the ground track (0.067 fF).
