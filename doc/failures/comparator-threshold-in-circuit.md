# Comparator thresholds moved in the circuit

## Seen

In whole-circuit runs at tt, inputs of +0.26 to +0.34 Vref gave D1 = 0, and the thresholds sat near +0.35 and -0.31 Vref, depending on history. A block deck of the MDAC with both comparators and their selectors decided held residues of -0.34 to -0.38 Vref as 0 in cycles 2 to 11 at tt, ss_hot and ff_cold. The `comparator` testbench still read 249 mV, because it put 1 pF straight on the comparator inputs.

With the inputs loaded as in the circuit (1 kohm and 1 pF for the residue node, then the input selector), the same testbench on the old comparator front found the +Vref/4 threshold above 314 mV at tt, the end of its search, and decided a 5 mV overdrive the wrong way. The in-circuit testbench described below, run at tt on the old comparator front, found all four thresholds beyond 310 mV from zero, the end of its searches.

## Cause

There were two causes.

- The signal pair's gates sit on about 40 fF behind the 1.2 kohm input selector, while the threshold pair's gates sat on the 1 pF threshold taps. At the strobe the signal gates dropped 38 mV in common mode and the threshold gates 8 mV, so the two pairs left their common mode and the pair with the lower gates lost gain.
- The strobe was phase 2 itself, and in cycles 2 to 11 C1 rejoins the output on the same edge. C1 comes from its DAC level, so its bottom plate dragged the comparator inputs by up to 0.4 V within 0.5 ns. At tt the held residue settled by about 1.1 ns a decade after the first nanosecond (23 mV off at 4 ns, 3.7 mV at 6 ns, 0.6 mV at 8 ns).

## Fix

The comparators and their selectors now form one subcircuit, `comparators` in `spice/comparators.spice`, which the top level and the benches include. Each threshold net reaches its gates through a copy of the input selectors: one transmission gate that is always on and two that are always off, with the same wire load. Both pairs then see the same resistance, junctions and overlap, and the strobe's kick moves them alike.

The strobe (`decode_strobe` in `spice/decode.spice`) now rises about 6 ns into phase 2 and still falls with it. Phase 2 is delayed by 26 kohm of res_high_po and 0.2 pF of MIM and restored by a Schmitt trigger, as the logic clock is, so the two delays track over the corners. The digit is latched before the logic clock rises, with 1.9 ns to spare at ff_cold, 3.1 ns at tt, 3.7 ns at ss_hot and 2.6 ns at ss_cold (`dac_timing` decks with the logic clock's edge measured as well). The decode's DAC gating on phase 1 is unchanged, and `dac_quiet_v` stays below 0.01 V at every corner.

## How it is checked

`comparator_circuit` places both comparators behind their selectors, with the MDAC block, the calibration DAC's threshold string, the bias and the decode's strobe cell. Each conversion is two clocks: clock 0 samples VIN and strobes the first digit on VIN, and clock 1 amplifies and strobes on the held residue after C1 rejoins the output. Binary searches of five steps (32 mV halved each time) find the +Vref/4 and -Vref/4 thresholds for the first digit and for a later digit. The later searches force D1 = -1 (for +Vref/4) and D1 = +1 (for -Vref/4), so that C1 comes from the far reference. The testbench prints each threshold and `threshold_error_mv`, the largest distance of either end of a search bracket from Vref/4, so it includes the last step of 2 mV.

| Corner | First +Vref/4 | First -Vref/4 | Later +Vref/4 | Later -Vref/4 | Error | Strobe delay |
|---|---|---|---|---|---|---|
| tt | 248.1 | -251.9 | 251.0 | -251.1 | 4.0 | 6.21 |
| ss_hot | 252.0 | -252.0 | 250.8 | -246.8 | 4.9 | 7.66 |
| ss_cold | 248.0 | -248.0 | 250.3 | -250.5 | 3.8 | 9.20 |
| ff_cold | 247.9 | -252.0 | 251.2 | -251.2 | 4.3 | 4.82 |

Thresholds and errors are in mV and the strobe delay is in ns from phase 2. Each corner took about one minute of CPU time. Over ten fixed-seed mismatch samples at tt, `threshold_error_mv` ranged from 8.4 mV to 31.3 mV, with a mean plus three sigma of 38.2 mV.

Note that this testbench needs accurate integration. With trapezoidal steps, device bypass or 1 ns steps, the StrongARM latches sometimes raised set and rst together and kept a stale digit, and reltol=1e-3 moved the first +Vref/4 threshold by 18 mV at ss_hot. The testbench therefore runs Gear integration at the default reltol with steps of at most 0.5 ns.

## Whole converter

The `adc_dc` run at tt with this design failed under its own simulator options (trapezoidal steps, device bypass and steps of up to 2 ns). Icarus reported time reversals at the logic clock of two conversions, and most digit pairs held the high comparator's bit set with the low one clear, which a working pair never gives. The strobe now falls in a quiet part of phase 2, far from the clock edges where the simulator takes short steps, so the latches meet the same numerical fault as in the threshold testbench. The same deck rerun with Gear integration, no bypass and steps of at most 0.5 ns gave valid digits in every conversion, no time reversal, and a largest error of 0.55 LSB over the eight levels and the calibration conversions, with +0.26 Vref converted with D1 = +1. That run took 941 s of CPU time, against the 8 minutes planned for `adc_dc`.

The whole-circuit bench now forces fine time steps through the strobe and logic-clock window of every phase 2 instead (`doc/failures/adc-dc-strobe-steps.md`), which keeps its own settings and gives valid digits at every corner.
