# Synthesis of the logic stalled in Yosys's generic ABC pass

## Seen

The first run of the stock flow on `adc_logic` spent more than seven CPU minutes in synthesis and had not finished. It was inside the generic ABC call that Yosys's `synth` makes before the flow's own mapping to the kit's cells.

## Cause

That call starts with `&fraig -x`, a SAT sweep that looks for equivalent nodes. On the 9,400-node AIG of the logic, most of it the correction's 19 x 22 bit multiplier, the sweep alone ran for more than five CPU minutes. Multipliers are the classic hard case for SAT sweeping.

## Fix

`flow/config.mk` sets `SYNTH_OPERATIONS_ARGS = -noabc`. Yosys then leaves the generic gates to the flow's ABC script (`ABC_AREA = 1`), which has no SAT sweep, and synthesis takes about 20 s. The setting also drops the stock Kogge-Stone adder map, so the adders are ripple adders, which saved about 600 cells and still meet the 24 MHz clock.
