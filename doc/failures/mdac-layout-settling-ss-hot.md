# MDAC layout: wiring load slows the residue at ss_hot

## What was seen

On the first layout's extracted netlist, `mdac_settling.error_pct` was 0.017 %FS at tt, 0.021 %FS at ss_cold and 0.0014 %FS at ff_cold, but 0.091 %FS at ss_hot against 0.05. The schematic gave 0.014 %FS at ss_hot. With the OTA's wider cascodes and the smaller amplify and hold switches drawn into the same single row, and the bench fed from the bias block, the ss_hot figure became 0.098 %FS. The schematic gives 0.011 %FS there.

## Cause

The first drawing was one row of devices 1.3 mm long over a shielded routing channel. Each output carried about 270 fF of wiring, each summing node about 60 fF, and the P-side C2 bottom plate, which joins the output while amplifying, 190 fF. The schematic's estimate was 10 fF on each of these nets. At ss_hot the OTA has the least gm, so the extra load moved the error at the sampling instant past the limit. Runs with some of the extracted capacitors taken out showed that both the outputs and the summing side had to lose about half of their wiring. The three times wider PMOS cascodes then added 84 fF of coupling between each output and its cascode source inside the device, and the outputs reached 390 fF.

## Fix

The core is now folded into two rows whose routing channels face each other. The capacitor arrays and their switches stand in the upper row, the OTA and the CMFB in the lower one, and one met4 bridge joins the two tracks of each net that both rows use. The amplify, hold and reset switches stand next to the output short in the middle of the upper row, above the input pair, and the top-plate exits of both arrays face the middle. The CMFB halves stand beside the cascodes with their output gates nearest, and the fixed sinks are split into two interdigitated halves around the input pair. The cascodes keep met1 only at the strap end of each finger. In both channels the outputs and the C2 plates take the track rows nearest the devices, and each P-side net shares its row with its N-side twin.

| Net | Single row, current devices (fF) | Folded layout (fF) |
|---|---|---|
| outp, outn | 392, 389 | 270, 276 |
| sump, sumn | 60, 65 | 39, 44 |
| c2bp, c2bn | 190, 166 | 137, 137 |
| fp | 206 | 123 |

The extracted figure at ss_hot went from 0.098 %FS to 0.045 %FS with the fold, and to 0.036 %FS with the outputs and C2 plates nearest the rows. The other corners give 0.0046 %FS at tt, 0.0042 %FS at ss_cold and 0.0013 %FS at ff_cold. After the top plates were moved clear of the outputs (`doc/failures/mdac-layout-later-cycle-gain.md`) and the summing nodes took the switch row's nearest tracks, `signoff run signoff/mdac.toml` gave 0.0334 %FS at ss_hot, 0.0045 %FS at tt, 0.0068 %FS at ss_cold and 0.0013 %FS at ff_cold with the bias block from its schematic. With the bias block drawn and extracted too, the row is judged on drawn blocks only and has left `signoff/pending`.

These changes were tried and not kept:

| Change | Effect on the outputs | Why not kept |
|---|---|---|
| 2.4 um instead of 1.2 um between analog tracks and their shields | +13 fF | longer pin columns outweigh the weaker coupling |
| 0.6 um there | +1 fF | no gain |
| 0.9 um pin pitch | -7 fF | the rows grow by 77 um for little gain |
| PMOS switch gates in four 10 um fingers | -4 fF | no gain worth the wider row |
| cascode drains contacted only at the strap end | -60 fF | the extraction has no resistance, so it hides the 10 kohm of each 15 um diffusion strip, which would take about 20 mV from the cascode's Vds |
