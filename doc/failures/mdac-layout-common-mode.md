# MDAC layout: output common mode still moving at the end of the long phase

## What was seen

The extracted `mdac_settling` run reads the output common mode 18 to 27 mV below VCM at the end of the long amplify phase (tt -22.6 mV, ss_hot -17.8 mV, ss_cold -19.3 mV, ff_cold -27.5 mV). The schematic reads -0.13 mV at tt. In an earlier layout, where the CMFB plate nets ran beside `vcmfb` and `vcmref` down the channel with 11 fF to each, the offset was +34 mV, and -35 mV after a reshuffle of the row.

## Cause

The switched-capacitor CMFB converges by a fraction of Cs / (Cs + Cc + the load on `vcmfb`) each phase. The drawn `vcmfb` carries about 150 fF of wiring, against the 10 fF estimate, and each CMFB plate net about 55 fF beside its 50 fF capacitor, so the common mode that starts 0.5 V low after reset is still converging at the end of the bench. On an earlier drawing, a run at tt that printed the common mode every few clocks showed it still moving by tens of millivolts between 200 and 340 ns, with `vcmref` itself stepping by up to 15 mV at each refresh.

## Fix

The plate nets run on shielded rows, which removed their coupling to `vcmfb` and `vcmref`. In the folded layout each CMFB half stands in one place beside its output's cascodes, and the N half is the mirror image of the P half. The extracted common mode at the end of the long phase is now +1.4 mV at tt, +1.2 mV at ss_hot and +0.2 mV at ss_cold. The single-row layout with the current devices and the bias block still read -17.2 mV at ss_hot, so the bias block is not what moved it. `vcmfb` still carries 139 fF and each plate net 64 to 72 fF, so the load alone does not explain the change, and which part of the fold did it was not isolated. With the larger common-mode replica, the reworked capacitor cores and a ground column beside the vcmfb capacitor's pin (`doc/failures/mdac-layout-vocm-mismatch.md`), `signoff run signoff/mdac.toml` reads -2.1 mV at tt, -1.8 mV at ss_hot, -2.3 mV at ss_cold and -2.4 mV at ff_cold. The `vocm_mismatch` row now judges this figure on the extracted netlist, where it spreads further over mismatch than on the schematic (`doc/failures/mdac-layout-vocm-mismatch.md`).
