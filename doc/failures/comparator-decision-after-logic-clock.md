# Logic clock stored the digits before the comparators decided

## What was seen

With the MDAC from its extracted layout (fingers merged), `adc_dc` at ss_cold gave 512 LSB of error, and the second calibration conversion was 66 LSB off (`signoff sim signoff/cyclic_adc.toml adc_dc --corner ss_cold --samples 0`). The held residues in the run were right for the digits that the decode had applied, but the digits stored by the sequencer differed from them in several cycles of almost every conversion. The earlier clean-clone run with the per-finger netlist gave 424 LSB at ss_cold and invalid digit pairs (high comparator set, low one clear) at ff_cold.

A 1.1 us run of the same deck with the strobe, the comparator outputs and the logic clock saved showed the strobe rising 9.57 ns into phase 2, the comparator outputs switching at about 10.0 ns, and the logic clock rising at 9.93 ns.

## Cause

The strobe and the logic clock are both RC delays of res_high_po and MIM restored by Schmitt triggers, so they track over the corners, but the margin between them was about 1 ns (`dac_timing` with the edges measured: 1.54 ns at tt, 1.15 ns at ss_cold, 1.05 ns at ff_cold, 2.35 ns at ss_hot, with 150 mV of overdrive). The 1.9 ns quoted after the strobe was delayed was measured before the logic clock's capacitor went from 0.2 to 0.17 pF to clear the co-simulation delay. In the whole circuit the extracted MDAC's load on phase 2 delays the strobe by a further 0.5 ns, and a decision near a threshold takes longer, so the sequencer sampled the comparators before they had resolved.

## Fix

The strobe's resistor is 22 kohm instead of 26 kohm, and the logic clock's capacitor is 0.19 pF. `dac_timing` now prints `decision_lead_ns`, the time from the decision to the logic clock edge, with a project row of at least 2 ns: 2.67 ns (tt), 3.05 ns (ss_cold), 2.23 ns (ff_cold), 3.57 ns (ss_hot). The strobe lands 4.2 to 8.1 ns into phase 2 (`comparator_circuit.strobe_delay_ns`), and `threshold_error_mv` stays at 8.9 to 13.2 mV over the four corners. `adc_dc` prints `decision_margin_ns`, the smallest lead of any comparator output edge over the logic clock edge that stores it in the whole run, with a row of at least 1 ns.
