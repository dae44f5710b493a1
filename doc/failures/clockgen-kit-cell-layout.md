# Clock generator: non-overlap too long with the kit cells' layout

## Seen

The clock generator's kit cells were simulated from their SPICE netlists, which carry no drain and source areas. Once `signoff/cyclic_adc.toml` simulated them from the kit's own extracted layout (`parasitics = "c"`), the gap between the phases grew from 0.92 ns to 1.18 ns at ss_cold (`clockgen.nonoverlap_max_ns`, against 1 ns), and to 0.66 ns at ff_cold.

## Cause

The gap is the delay around the loop from one driven phase back to the other phase's set gate: six `inv_1` cells, the `nor2_1`, the `or2_1` and the `buf_4` into about 120 fF. The junction and wiring capacitance of the extracted cells slows every stage by about a fifth, and the six-inverter chain had been sized with no margin at ss_cold.

## Fix

The chain is now two inverters, which keeps the polarity. Four inverters gave 1.07 ns at ss_cold, still too long. With two, `signoff sim signoff/cyclic_adc.toml clockgen` gives 0.54 ns at ff_cold and 0.96 ns at ss_cold, inside 0.5 to 1 ns at both ends.
