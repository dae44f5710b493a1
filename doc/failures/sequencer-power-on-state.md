# Sequencer had no power-on state

## Seen

CAL_DONE and the synchroniser that sees CAL during PD had no reset, so after power-up CAL_DONE was unknown and stayed so until a calibration completed. The calibration counter was 32 bits wide, so an unknown count could have run up to 2^32 calibration conversions.

## Cause

PD must keep CAL_DONE and the coefficients, so neither can take PD as its reset, and nothing else cleared them.

## Fix

The power-up sequence in `doc/logic.md` holds CAL high for four clocks while PD is high. CAL seen during PD or its settling clears CAL_DONE, Wb, Wf and the offset, which gives every register a defined value. The counter is sized from CAL_CONVERSIONS and is reset by PD. The reset test (`tb/reset_tb.sv`, bench `logic`) starts with every register unknown, applies the sequence, and counts unknown output bits for 600 clocks, on the RTL and on a Yosys netlist of generic gates. It counts none. With CAL left low during PD it counts 5950, from CAL_DONE and from CODE computed with unknown coefficients.
