# OTA gain at full swing falls whenever the OTA is hot at 1.71 V

## Seen

`ota_loop` prints the DC gain with the outputs at +-0.5 V per side (`a0_swing_db`). With the first bias split it read 58.0 dB at tt, 57.5 dB at ss_cold and 61.2 dB at ff_cold, but 44.4 dB at ss_hot, against 52 dB. The loss is not limited to ss_hot. Every corner at 85 C and 1.71 V lost it, whatever the process:

| Case (85 C, 1.71 V) | a0_swing_db, first split | a0_swing_db, now |
|---|---|---|
| ss, res and cap high (ss_hot) | 46.5 | 53.9 |
| ff, res and cap high | 46.1 | 54.1 |
| ff, res and cap low | 38.6 | 49.7 |
| fs, res and cap nominal | 42.3 | 52.2 |
| sf, res and cap nominal | 43.5 | 52.4 |

The table's figures come from an operating point and AC run of the open-loop OTA (the `ota_loop` open-loop cell with its own `bias` block) at each case, outside the sign-off configuration. The corners that `signoff sim` ran are listed under Status.

## Cause

With OUTP at 1.4 V and a 1.71 V supply, the PMOS load and its cascode share 0.31 V. With OUTN at 0.4 V, the NMOS sink and its cascode share 0.4 V. At 85 C the four devices sit in moderate inversion, where Vdsat cannot fall below about 0.12 V, and each needs some margin above it before its output resistance recovers. The first split left the sinks about 100 mV and the loads about 70 mV above Vdsat at 85 C, while the PMOS cascode was 0 to 40 mV below it and the NMOS cascode 22 mV below it to 28 mV above it.

## Attempts

1. Load and cascode widened with L = 1 um for the loads (660 um and 300 um), load Vsd set near 0.18 V. This gave the ss_cold swing but not the hot one.
2. Bias split moved toward the cascodes only (`xrn` and `xrp` shortened, cascode widths kept). Every device came within saturation by vdsat, yet the gain at 85 C rose by 1 to 2 dB only and fell by 3 to 6 dB at tt and ss_cold, because the sinks and loads lost output resistance.
3. Cascodes widened three times (NMOS 300 um, PMOS 900 um) to lower their Vdsat, with the split moved to the cascodes (`xrn` 30 to 17 squares, `xrp` 26 to 13 squares). This meets the row at every sign-off corner and at the ss, fs and sf crossings, but the ff, 85 C, 1.71 V, res low crossing reads 49.7 dB. A PMOS cascode at L = 0.75 um was also tried and failed for want of a model bin.

## Status

The change of attempt 3 is in `spice/ota.spice`. The OTA's gain at VOCM fell from 64.7 to 61.4 dB at tt, the unity-gain frequency of the amplify loop from 111 to 91 MHz at tt, and the residue settling still meets its row (0.020 % FS at ss_hot). The crossing with fast devices at 85 C, 1.71 V and low resistors remains 2.3 dB short. Closing it needs more headroom than two stacked devices leave at 1.71 V, for example a gain-boosted PMOS cascode that lets the load run near triode.
