# Whole circuit: co-simulation stopped by a time reversal

## Seen

With DC levels other than the bench's eight, a `adc_dc` run at tt stopped with `Error: time reversal ... in Icarus Shim VPI` and `XSPICE time is behind vtime`, the same in a rerun. The bench rejected the run.

## Cause

d_cosim advances Icarus only after ngspice accepts a time step. When Icarus then produces an output that falls more than the model's `delay` (100 ps) before the end of that step, d_cosim shortens the step so that ngspice can see the output in time. With 2 ns steps this happened at most logic-clock edges. If the shortened step then failed to converge, ngspice went back further than the time Icarus had already reached, and Icarus cannot step back.

## Fix

The sequencer's d_cosim `delay` is now 2 ns, equal to the transient's largest step (`MAX_STEP` in `tools/adc_dc.py`, which refuses to run when the delay in `spice/adc.spice` is shorter). An output can then always be placed after the end of the accepted step, so no step is ever shortened behind Icarus. The sequencer's outputs reach the analog blocks 2 ns later than before, so the logic clock's RC was cut from 0.2 pF to 0.17 pF to keep every logic edge more than 5 ns from the early phases (`adc_dc.logic_gap_min_ns`, `clockgen.lclk_gap_min_ns`).

`make levels` converts sixteen other levels at tt (-0.9 to 0.85 Vref). Its run on the repaired schematics finished with no time reversal, the largest corrected error 0.59 LSB and 577 s of CPU for 243 clocks.
