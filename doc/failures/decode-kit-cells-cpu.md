# Switch decode of kit cells made the whole-circuit run too slow

## Seen

The first switch decode used kit standard cells (latches, and2, a22o, buffers), 356 transistors. With the sequencer in d_cosim and ideal phases, 60 clocks of the decode alone took 5 minutes of CPU, so the whole converter would have needed well over the 8 minutes planned for `adc_dc`.

## Cause

Every transistor is a BSIM4 instance with its own model card, at about 4 us per device evaluation here, and the kit cells carry buffers and latch structures that the decode does not need. The phase-1 mode bits also went through latches, although the sequencer already holds them steady for a whole clock, from the middle of one phase 2 to the middle of the next.

## Fix

The decode is built from minimum static gates of its own (inverter, NAND2, NAND3, NOR2, AOI21, AOI22, a transmission-gate latch) with 4x drivers on the switch lines, 160 transistors with the comparator strobe. The phase-1 bits come straight from the sequencer and only the three phase-2 bits are latched, while phase 1 is high.
