# OTA gain at full swing fell whenever the OTA was hot at 1.71 V

## Seen

`ota_loop` prints the DC gain with the outputs at +-0.5 V per side (`a0_swing_db`). With the first output stage and the OTA fed from its `bias` block, it read 58.0 dB at tt, 59.6 dB at ss_cold and 61.3 dB at ff_cold, but 46.5 dB at ss_hot, against 52 dB. The loss was not limited to ss_hot. Every case at 85 C and 1.71 V lost it, whatever the process and the resistor corner: 38.6 dB (ff, res low), 46.1 dB (ff, res high), 42.3 dB (fs) and 43.5 dB (sf). These figures come from an operating point and AC run of the open-loop cell of `ota_loop` at each case, outside the sign-off configuration, except ff with res high, which `signoff sim` ran through a scratch configuration.

## Cause

With OUTP at 1.4 V and a 1.71 V supply, the PMOS load and its cascode share 0.31 V. With OUTN at 0.4 V, the NMOS sink and its cascode share 0.4 V. At 85 C the four devices sit in moderate inversion, where Vdsat does not fall below about 0.12 V, and each needs some margin above it before its output resistance recovers. The first bias split left the sinks about 100 mV and the loads about 70 mV above Vdsat at 85 C, while the PMOS cascode was up to 40 mV below its Vdsat and the NMOS cascode up to 22 mV below it.

## Attempts

1. Loads and cascodes widened with L = 1 um for the loads (660 um and 300 um), load Vsd set near 0.18 V. This gave the ss_cold swing but not the hot one.
2. Bias split moved toward the cascodes (`xrn` and `xrp` shortened, widths kept). Every device came into saturation by Vdsat, yet the gain at 85 C rose by 1 to 2 dB only and fell by 3 to 6 dB at tt and ss_cold, because the sinks and loads lost output resistance.
3. Cascodes widened three times (NMOS 300 um, PMOS 900 um) for a lower Vdsat, with the split moved to them (`xrn` 30 to 17 squares, `xrp` 26 to 13 squares). This met the row at the four corners, but ff at 85 C, 1.71 V and res low read 49.7 dB, and the gain at VOCM fell to 61.4 dB at tt.
4. Output branches run at 160 uA instead of 220 uA (loads 660 to 480 um, sinks 225 to 197 um, the common-mode replica scaled alike), on top of attempt 3. In moderate inversion gm/gds of each device hardly changes with current, so the output resistance rises as the current falls. This was kept until every OTA current was raised by a quarter for the residue's settling (`doc/failures/mdac-settling-dac-edge.md`), which brings the branches to 200 uA and the gain at ss_hot to 54.0 dB.

## Fix and figures

The figures below are from `signoff sim ... ota_loop` at each corner, the crossings through a scratch configuration with extra corners (kit corner names; all at 85 C and 1.71 V except the last).

| Case | a0_swing_db | a0_db | phase_margin_deg |
|---|---|---|---|
| tt | 61.6 | 64.9 | 67.9 |
| ss_hot | 56.8 | 64.6 | 69.6 |
| ss_cold | 60.7 | 64.1 | 71.1 |
| ff_cold | 63.0 | 65.0 | 65.7 |
| ff, res and cap high | 57.4 | 65.1 | 70.0 |
| ff, res and cap low | 53.0 | 64.3 | 67.2 |
| fs | 55.4 | 64.7 | 67.3 |
| sf | 55.8 | 64.3 | 69.1 |
| ss, -40 C, res and cap low | 59.7 | 63.5 | 68.4 |

The ff case with low resistors keeps only 1 dB of margin. The amplify loop's unity-gain frequency fell from 111 to 91 MHz at tt with the wider cascodes, and the residue still settles to 0.0098 % FS at ss_hot. The phase margins are those with the smaller MDAC switches of the later-cycle transfer fix.
