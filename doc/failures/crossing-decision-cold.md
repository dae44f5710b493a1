# Comparator decision close to the logic clock at the cold crossings

## Seen

In `make crossings` on commit 32f88c3, the comparators decided only 1.56 ns (ss, -40 C, resistors low) and 1.73 ns (sf, -40 C) ahead of the logic clock edge that stored the digit in `dac_timing`, and 1.91 ns at sf, 85 C, against the 2 ns of `decision_lead`. In the whole circuit the smallest lead was 0.54 ns and 0.76 ns at the two cold crossings, against the 1 ns of `decision_margin`. Every code was still right.

## Cause

The logic stored each decision on the rising edge of lclk, 6.7 to 11.3 ns into phase 2, and the comparators strobe about 5.5 ns into phase 2. Both edges come from RC delays of res_high_po and MIM restored by Schmitt triggers. Low resistors shorten both delays alike, but the comparator decides no faster when it is cold, so the decision slides towards the clock edge. Trimming the two delays further would only move the race to another corner.

## Fix

The sequencer captures dh and dl on the falling edge of lclk, in the phase 1 after the strobe, and stores the captured pair as the digit on the next rising edge (`decision` in `rtl/sequencer.sv`). The comparators' SR latches hold a decision from their strobe in phase 2 until the next strobe, one clock later, because the set and reset inputs stay low while the StrongARM stage is in reset. The strobe is high only in phase 2. The input selectors `cmpres`, `cmpvin` and `cmpcal` switch the comparators' inputs only, so they cannot change a held decision. The comparators strobe in every phase 2, also in clocks 11 and 0 and between conversions, but the sequencer stores only the decisions captured in clocks 1 to 11. In x2 mode it stores D1 as 0, as before, and the decode forces the DAC to zero from `first0`.

The digits are the same decisions as before, and each analog control line keeps its clocks (`tests/test_sequencer_control.py`). The correction, the LMS engine and the calibration request reach every digit one clock later, so the code and VALID come three clocks after the last decision, 14 clocks after the sample, and CAL_DONE one clock later too. `adc_dc` waits `CODE_LATENCY = 3` clocks for a code, rebuilds each digit word from qh and ql at the falling edges, and measures `decision_margin_ns` against the falling edge that stores each decision. `dac_timing` measures `decision_lead_ns` against the same edge. The flow's SDC counts the dh and dl budgets from the falling edge.

## Figures

`dac_timing`, from `signoff sim signoff/cyclic_adc.toml dac_timing --corner C --samples 0 --out build/sim-edge-dt-C` at the sign-off corners and `signoff sim build/crossings/crossings.toml dac_timing --corner C --samples 0 --out build/sim-edge-dt-C` at the crossings. You write `build/crossings/crossings.toml` with `rewrite` in `tools/crossings.py`. Each run took 36 to 46 s of CPU.

| Corner | decision_lead (ns) | lclk falls into φ1 (ns) | Capture to next strobe (ns) |
|---|---|---|---|
| tt | 21.85 | 6.69 | 19.56 |
| ss_hot | 21.23 | 7.47 | 20.14 |
| ss_cold | 22.35 | 9.74 | 19.04 |
| ff_cold | 21.93 | 5.51 | 19.58 |
| ss_cold_rlow | 21.43 | 6.11 | 19.96 |
| ff_hot_lv_rlow | 21.43 | 4.81 | 20.04 |
| ff_hot_lv_rhigh | 21.84 | 7.30 | 19.59 |
| sf_cold | 22.40 | 8.11 | 19.32 |
| sf_hot | 21.69 | 6.67 | 19.48 |
| fs_cold | 22.06 | 7.40 | 19.38 |
| fs_hot | 21.28 | 5.81 | 20.12 |

`adc_dc`, from `signoff sim signoff/cyclic_adc.toml adc_dc --corner tt --samples 0 --out build/sim-edge-adc-tt` and `signoff sim build/crossings/crossings.toml adc_dc --corner C --samples 0 --out build/sim-edge-adc-C`. The lead over the rising edge is worked out from the same run's waveforms, for comparison.

| Corner | dc_levels (LSB) | code_difference | decision_margin (ns) | Lead over the rising edge (ns) | x2_gain_agreement (%) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 0.4527 | 0 | 19.88 | 2.17 | 0.0624 | 959 |
| ss_cold_rlow | 0.4922 | 0 | 19.42 | 0.58 | 0.112 | 999 |
| sf_cold | 0.4608 | 0 | 20.31 | 0.77 | 0.0329 | 1064 |
| fs_hot | 0.4451 | 0 | 19.08 | 3.07 | 0.0035 | 905 |

At fs, 85 C, where `make crossings` on commit 32f88c3 gave 24.2 LSB, no comparator output changed in any phase 1, and the same run on the logic of commit 0174ea6 gave 0.4447 LSB, so that failure did not recur on either logic. At the cold crossings and at tt the DC levels are the same as before within 0.003 LSB, and at every corner the logic's codes equal the ones rebuilt from the falling edges. `x2_gain_agreement` moved from 0.013 % to 0.112 % at ss, -40 C with low resistors and from 0.024 % to 0.033 % at sf, -40 C, and stayed at 0.062 % at tt. That row stands in `signoff/pending` for differences of this size.

The `logic` bench (`signoff sim signoff/cyclic_adc.toml logic --corner tt --samples 0 --out build/sim-edge-logic`) gives no failure and no unknown output, with a fifth calibration whose CAL edge reaches the sequencer on the clock after a conversion ends. The `lms` bench gives the same figures as before.

The flow (`signoff sim signoff/cyclic_adc.toml flow --corner tt --samples 0 --out build/sim-edge-flow`, 671 s of CPU) gives a setup slack of 1.12 ns, on the path from dh to the falling-edge register, a hold slack of 0.12 ns and no violation. The SDC gives dh and dl a hold budget of 9.5 ns after the falling edge, half of the 19 ns to the next strobe. With 0 ns, and the register that captures dl reset to 1 behind a clock inverter, the hold repair after the clock tree ended 0.1 ns short of its margin. The capture register now resets to 00, because the sequencer never stores its reset value.

The `adc_dc` runs above were made with that register reset to 01, a value that the sequencer never stores. Their `supply_current` row read 18.9 mA, because the logic's current estimate swung with the activity that OpenSTA propagated (`doc/failures/logic-power-propagated-activity.md`). With every net at the same activity the estimate is 0.233 mA, and the tt supply 1.425 mA.
